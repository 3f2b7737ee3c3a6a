"""Tests of the finger merge of Magic's netlist."""
import os
import subprocess
import sys
import tempfile
import unittest

SCRIPTS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts")
sys.path.insert(0, SCRIPTS)
import merge_fingers  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell a b c VSS
X0 a b c VSS sg13_hv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.6u pre_layout=0
X1 c b a VSS sg13_hv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.6u pre_layout=0
X2 a b c VSS sg13_hv_nmos ad=1.52p pd=8.38u
+ as=1.52p ps=8.38u w=8u l=0.6u pre_layout=0
X3 a b c VSS sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.6u pre_layout=0
X4 a b c VSS sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=8u l=1u pre_layout=0
X5 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=5u as=0 ps=0 w=8u l=0.6u pre_layout=0
X6 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=5u as=3p ps=9u w=8u l=0.6u pre_layout=0
X7 a c cap_cmim l=25.77u w=25.77u
Cw0 a VSS 12f
Cw1 a b 3e-15
.ends cell
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X") and "_nmos" in line:
            device = merge_fingers.Device(line)
            found[device.name] = device
    return found


def by_nets(text):
    return {(device.drain, device.gate, device.source, device.bulk, device.numbers["l"], device.numbers["w"]): device
            for device in devices(text).values()}


class MergeFingers(unittest.TestCase):

    def test_known_answer(self):
        merged, before, after = merge_fingers.merge(NETLIST)
        self.assertEqual((before, after), (7, 4))
        group = devices(merged)["X0"]
        self.assertEqual((group.copies, group.fingers), (3, 1))
        self.assertAlmostEqual(group.numbers["w"], 8e-6)
        # X1 is mirrored, so its source side joins the drain a
        self.assertAlmostEqual(group.numbers["ad"], (1.52 + 2.72 + 1.52) / 3 * 1e-12)
        self.assertAlmostEqual(group.numbers["pd"], (8.38 + 16.68 + 8.38) / 3 * 1e-6)
        self.assertAlmostEqual(group.numbers["as"], (2.72 + 1.52 + 1.52) / 3 * 1e-12)
        self.assertAlmostEqual(group.numbers["ps"], (16.68 + 8.38 + 8.38) / 3 * 1e-6)

    def test_other_width_and_length_stay_apart(self):
        found = devices(merge_fingers.merge(NETLIST)[0])
        self.assertEqual(found["X3"].fingers, 1)
        self.assertAlmostEqual(found["X4"].numbers["l"], 1e-6)

    def test_capacitors_kept(self):
        merged = merge_fingers.merge(NETLIST)[0]
        self.assertEqual(merge_fingers.capacitors(merged), 3)
        self.assertIn("Cw1 a b 3e-15", merged)
        self.assertIn("X7 a c cap_cmim", merged)

    def test_unequal_values_in_both_orders(self):
        lines = NETLIST.splitlines()
        # the mirrored X1 ahead of X0, and X2 (two lines) ahead of both
        orders = [NETLIST, "\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:]) + "\n",
                  "\n".join(lines[:2] + lines[4:6] + lines[2:4] + lines[6:]) + "\n"]
        results = [by_nets(merge_fingers.merge(text)[0]) for text in orders]
        for other in results[1:]:
            self.assertEqual(results[0].keys(), other.keys())
            for key, device in results[0].items():
                self.assertEqual(device.copies, other[key].copies)
                for name in ("w", "as", "ad", "ps", "pd"):
                    self.assertAlmostEqual(device.numbers[name], other[key].numbers[name])
        self.assertEqual(devices(merge_fingers.merge(orders[1])[0])["X1"].copies, 3)

    def test_shorted_dummy_with_computed_areas(self):
        dummy = devices(merge_fingers.merge(NETLIST)[0])["X5"]
        self.assertEqual(dummy.copies, 2)

    def test_mixed_computed_areas_fail(self):
        text = NETLIST.replace("X0 a b c VSS sg13_hv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u",
                               "X0 a b c VSS sg13_hv_nmos ad=1.52p pd=8.38u as=0 ps=0")
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge(text)

    def test_garbled_value_fails(self):
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge(NETLIST.replace("w=4u", "w=4uu"))

    def test_parameter_without_value_fails(self):
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge(NETLIST.replace("pd=5u as=1p ps=5u w=4u", "pd=5u as=1p ps 5u w=4u"))

    def test_truncated_netlist_fails(self):
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge(NETLIST.split(".ends")[0])
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge("")

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            run = subprocess.run([sys.executable, os.path.join(SCRIPTS, "merge_fingers.py"),
                                  os.path.join(folder, "none.spice"), os.path.join(folder, "out.spice")],
                                 capture_output=True, text=True)
            self.assertNotEqual(run.returncode, 0)
            self.assertFalse(os.path.exists(os.path.join(folder, "out.spice")))


if __name__ == "__main__":
    unittest.main()
