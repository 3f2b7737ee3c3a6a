import os
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import spice_deck  # noqa: E402


class ParseTest(unittest.TestCase):
    def test_figures(self):
        log = "Circuit: x\nDoing analysis at TEMP = 27\niref_ma = 0.1752\ngain_db = 65.5\nvalue = abc\n"
        figures = spice_deck.parse_figures(log)
        self.assertEqual(figures["iref_ma"], 0.1752)
        self.assertEqual(figures["gain_db"], 65.5)
        self.assertNotIn("value", figures)

    def test_error_line_fails(self):
        for log in ("gain_db = 1\nError: no such vector vod\n", "Error on line 12 : unknown subckt\n"):
            with self.assertRaises(RuntimeError):
                spice_deck.parse_figures(log)

    def test_not_finite_fails(self):
        with self.assertRaises(RuntimeError):
            spice_deck.parse_figures("settle_ns = nan\n")

    def test_compose_fills_root(self):
        work = tempfile.mkdtemp()
        deck = os.path.join(work, "deck.sp")
        with open(deck, "w") as f:
            f.write("Title line\n.include $ROOT/circuits/x.spice\n.end\n")
        header = os.path.join(work, "header.spice")
        with open(header, "w") as f:
            f.write(".param vdd=3.3\n")
        text = spice_deck.compose(deck, header, "/cells.spice").splitlines()
        self.assertEqual(text[0], "Title line")
        self.assertEqual(text[1], ".param vdd=3.3")
        self.assertIn(".include /cells.spice", text)
        self.assertIn(f".include {spice_deck.ROOT}/circuits/x.spice", text)

    def test_outside_signoff_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with self.assertRaises(RuntimeError):
                spice_deck.signoff_files()


if __name__ == "__main__":
    unittest.main()
