import os
import sys
import unittest
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import spice_deck  # noqa: E402

CASES = os.path.join(HERE, "cases")
WANTED = ["int1_settle_error", "int1_w_x", "cmp1_offset_v"]


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


class ParseLog(unittest.TestCase):

    def test_good_log(self):
        values = spice_deck.parse_log(case("block_params_good.log"), WANTED)
        self.assertEqual(values, {"int1_settle_error": -7.37044e-06, "int1_w_x": 0.249125,
                                  "cmp1_offset_v": -0.0003125})

    def test_error_in_a_figure_name_is_no_failure(self):
        values = spice_deck.parse_log(case("block_params_good.log"), ["threshold_error_mv_3"])
        self.assertAlmostEqual(values["threshold_error_mv_3"], -1.99974)

    def test_missing_value(self):
        with self.assertRaisesRegex(spice_deck.DeckError, "missing int2_w_x"):
            spice_deck.parse_log(case("block_params_good.log"), WANTED + ["int2_w_x"])

    def test_garbled_line(self):
        with self.assertRaisesRegex(spice_deck.DeckError, "garbled value for int1_w_x"):
            spice_deck.parse_log(case("block_params_garbled.log"), WANTED)

    def test_ngspice_error(self):
        with self.assertRaisesRegex(spice_deck.DeckError, "timestep too small"):
            spice_deck.parse_log(case("block_params_error.log"), WANTED)

    def test_not_finite(self):
        with self.assertRaisesRegex(spice_deck.DeckError, "not finite"):
            spice_deck.parse_log("int1_w_x = nan\n", ["int1_w_x"])

    def test_two_different_values(self):
        with self.assertRaisesRegex(spice_deck.DeckError, "printed twice"):
            spice_deck.parse_log("int1_w_x = 0.25\nint1_w_x = 0.24\n", ["int1_w_x"])


class AssembleDeck(unittest.TestCase):

    def test_order_and_root(self):
        deck = "Title of the deck\n.include $ROOT/circuits/integrator2.spice\n.end\n"
        text = spice_deck.assemble_deck(deck, "* header\n.temp 27\n", ".subckt a\n.ends a",
                                          "/project")
        self.assertEqual(text.splitlines(), [
            "Title of the deck", "* header", ".temp 27", ".subckt a", ".ends a",
            ".include /project/circuits/integrator2.spice", ".end"])

    def test_no_title(self):
        with self.assertRaises(spice_deck.DeckError):
            spice_deck.assemble_deck(".include x\n.end\n", "", "", "/project")


class SignoffInputs(unittest.TestCase):

    def test_outside_signoff_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with self.assertRaises(spice_deck.DeckError):
                spice_deck.signoff_inputs()


if __name__ == "__main__":
    unittest.main()
