"""Tests of the extracted net capacitance sums."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import net_capacitance  # noqa: E402

NETLIST = """* extracted
.subckt cell a b VSS
X0 a b VSS VSS sg13_hv_nmos w=1u l=1u
Cw0 a VSS 12f
Cw1 a b 3e-15
Cw2 b VSS 0.02p
Cw3 b b 5f
.ends
"""


class NetCapacitance(unittest.TestCase):

    def setUp(self):
        self.capacitors = net_capacitance.read_capacitors(NETLIST.splitlines())

    def test_known_sums(self):
        to_ground, total = net_capacitance.net_totals(self.capacitors, "a")
        self.assertAlmostEqual(to_ground, 12e-15)
        self.assertAlmostEqual(total, 15e-15)

    def test_other_net_and_self_loop(self):
        to_ground, total = net_capacitance.net_totals(self.capacitors, "b")
        self.assertAlmostEqual(to_ground, 20e-15)
        self.assertAlmostEqual(total, 23e-15)

    def test_units(self):
        self.assertAlmostEqual(net_capacitance.parse_value("1.5p"), 1.5e-12)
        self.assertAlmostEqual(net_capacitance.parse_value("40f"), 40e-15)
        self.assertAlmostEqual(net_capacitance.parse_value("2e-14"), 2e-14)

    def test_table_with_estimate(self):
        text = net_capacitance.table(self.capacitors, ["a=10", "b"], "netlist")
        self.assertIn("| a | 10 | 12.0 | 15.0 |", text)
        self.assertIn("| b | - | 20.0 | 23.0 |", text)
        with self.assertRaises(ValueError):
            net_capacitance.table(self.capacitors, ["missing"], "netlist")

    def test_coupling_either_order(self):
        self.assertAlmostEqual(net_capacitance.coupling(self.capacitors, "a", "b"), 3e-15)
        self.assertAlmostEqual(net_capacitance.coupling(self.capacitors, "b", "a"), 3e-15)
        self.assertAlmostEqual(net_capacitance.coupling(self.capacitors, "b", "b"), 0.0)
        text = net_capacitance.pair_table(self.capacitors, ["a:b", "b:VSS"], "netlist")
        self.assertIn("| a to b | 3.00 |", text)
        self.assertIn("| b to VSS | 20.00 |", text)

    def test_bad_pair_fails(self):
        with self.assertRaises(ValueError):
            net_capacitance.pair_table(self.capacitors, ["a-b"], "netlist")
        with self.assertRaises(ValueError):
            net_capacitance.pair_table(self.capacitors, ["a:missing"], "netlist")

    def test_garbled_or_empty_fails(self):
        with self.assertRaises(ValueError):
            net_capacitance.read_capacitors(["Cw0 a VSS twelve"])
        with self.assertRaises(ValueError):
            net_capacitance.read_capacitors(["Cw0 a VSS"])
        with self.assertRaises(ValueError):
            net_capacitance.read_capacitors(["X0 a b VSS VSS nmos"])


if __name__ == "__main__":
    unittest.main()
