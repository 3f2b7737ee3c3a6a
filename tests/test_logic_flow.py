"""Tests of the readers in the logic flow script and the logic testbench runner."""
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import logic  # noqa: E402
import logic_flow  # noqa: E402

STA_LOG = """\
OpenSTA 3.1.0
check_setup begin
check_setup end
Startpoint: rst_n (input port clocked by clk)
            8.434   slack (MET)
worst slack max 8.4337
worst slack min -0.0215
"""


class CaseFiles(unittest.TestCase):
    def write_case(self, text, suffix):
        handle, path = tempfile.mkstemp(suffix=suffix)
        with os.fdopen(handle, "w") as f:
            f.write(text)
        self.addCleanup(os.remove, path)
        return path


class RouteMetrics(CaseFiles):
    def test_counts(self):
        counts = logic_flow.read_route_metrics(os.path.join(CASES, "logic_route_metrics.json"))
        self.assertEqual(counts, {"drt_violations": 3, "antenna_violations": 1})

    def test_missing_count_fails(self):
        path = self.write_case('{"detailedroute__route__drc_errors": 0}', ".json")
        with self.assertRaises(logic_flow.FlowError):
            logic_flow.read_route_metrics(path)

    def test_garbled_file_fails(self):
        path = self.write_case('{"detailedroute__route__drc_errors": 0,', ".json")
        with self.assertRaises(logic_flow.FlowError):
            logic_flow.read_route_metrics(path)

    def test_missing_file_fails(self):
        with self.assertRaises(logic_flow.FlowError):
            logic_flow.read_route_metrics(os.path.join(CASES, "no_such_metrics.json"))


class Drc(CaseFiles):
    def test_local_and_density_rules(self):
        local, density = logic_flow.read_drc(os.path.join(CASES, "logic_drc.lyrdb"))
        self.assertEqual(local, {"M2.b": 2, "Via1.a": 1})
        self.assertEqual(density, {"M1.j/k": 1, "M3Fil.h/k": 1})

    def test_clean_database(self):
        with open(os.path.join(CASES, "logic_drc.lyrdb")) as f:
            text = f.read()
        clean = text[:text.index("<items>")] + "<items>\n </items>\n</report-database>\n"
        local, density = logic_flow.read_drc(self.write_case(clean, ".lyrdb"))
        self.assertEqual((local, density), ({}, {}))

    def test_truncated_database_fails(self):
        with open(os.path.join(CASES, "logic_drc.lyrdb")) as f:
            text = f.read()
        with self.assertRaises(logic_flow.FlowError):
            logic_flow.read_drc(self.write_case(text[:len(text) // 2], ".lyrdb"))

    def test_database_without_items_fails(self):
        with open(os.path.join(CASES, "logic_drc.lyrdb")) as f:
            text = f.read()
        no_items = text[:text.index("<items>")] + "</report-database>\n"
        with self.assertRaises(logic_flow.FlowError):
            logic_flow.read_drc(self.write_case(no_items, ".lyrdb"))


class Sta(unittest.TestCase):
    def test_setup_and_hold(self):
        self.assertEqual(logic_flow.read_sta(STA_LOG), {"setup": 8.4337, "hold": -0.0215})

    def test_unclean_check_setup_fails(self):
        log = STA_LOG.replace("check_setup end",
                              "Warning: There are 3 unclocked register/latch pins.\ncheck_setup end")
        with self.assertRaises(logic_flow.FlowError):
            logic_flow.read_sta(log)

    def test_missing_check_setup_fails(self):
        log = STA_LOG.replace("check_setup begin\n", "")
        with self.assertRaises(logic_flow.FlowError):
            logic_flow.read_sta(log)

    def test_missing_or_unbounded_slack_fails(self):
        for log in (STA_LOG.replace("worst slack min -0.0215\n", ""),
                    STA_LOG.replace("worst slack max 8.4337", "worst slack max INF")):
            with self.assertRaises(logic_flow.FlowError):
                logic_flow.read_sta(log)


class BenchFigures(unittest.TestCase):
    def test_figures(self):
        text = "logic_tb: cycle 3, dout -43, expected -50\nfailures = 12\nwords_checked = 4096\n"
        self.assertEqual(logic.read_figures(text, ["failures", "words_checked"]),
                         {"failures": 12, "words_checked": 4096})

    def test_missing_figure_fails(self):
        with self.assertRaises(ValueError):
            logic.read_figures("words_checked = 4096\n", ["failures", "words_checked"])

    def test_repeated_or_garbled_figure_fails(self):
        for text in ("failures = 0\nfailures = 3\n", "failures = 0.5\n", "failures = x\n"):
            with self.assertRaises(ValueError):
                logic.read_figures(text, ["failures"])


if __name__ == "__main__":
    unittest.main()
