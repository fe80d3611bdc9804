#!/usr/bin/env python3
# Tests of benches/flow.py, which reads the stock OpenROAD flow's reports

import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


class Corners(unittest.TestCase):
    def test_known_answer(self):
        worst = flow.read_corners(text("corners_known.rpt"))
        self.assertEqual(worst[("setup", "slow")], -121.5)
        self.assertEqual(worst[("hold", "slow")], 0.25)
        self.assertEqual(worst[("setup", "fast")], -60.125)
        self.assertEqual(worst[("hold", "fast")], 0.0625)

    def test_worst_in_both_orders(self):
        # each worst value is the first line of its pair in one case and the second in the other
        self.assertEqual(flow.read_corners(text("corners_known.rpt")),
                         flow.read_corners(text("corners_reordered.rpt")))

    def test_missing_section_fails(self):
        with self.assertRaisesRegex(ValueError, "no hold at fast"):
            flow.read_corners(text("corners_no_hold_fast.rpt"))

    def test_garbled_line_fails(self):
        with self.assertRaises(ValueError):
            flow.read_corners(text("corners_garbled.rpt"))

    def test_unknown_corner_fails(self):
        with self.assertRaises(ValueError):
            flow.read_corners(text("corners_other_corner.rpt"))

    def test_empty_report_fails(self):
        with self.assertRaises(ValueError):
            flow.read_corners("# header only\n")


class Drc(unittest.TestCase):
    def test_known_counts(self):
        self.assertEqual(flow.read_drc(text("drc_two.rpt"), text("route_two.log")), 2)
        self.assertEqual(flow.read_drc(text("drc_none.rpt"), text("route_none.log")), 0)

    def test_report_and_log_that_disagree_fail(self):
        with self.assertRaises(ValueError):
            flow.read_drc(text("drc_none.rpt"), text("route_two.log"))
        with self.assertRaises(ValueError):
            flow.read_drc(text("drc_two.rpt"), text("route_none.log"))

    def test_log_without_count_fails(self):
        with self.assertRaises(ValueError):
            flow.read_drc(text("drc_none.rpt"), text("route_no_count.log"))


class Design(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(flow.read_design(text("report.json")), {"cell_count": 12345, "area_um2": 98765.4321})

    def test_missing_key_fails(self):
        with self.assertRaises(ValueError):
            flow.read_design(text("report_no_area.json"))

    def test_garbled_json_fails(self):
        with self.assertRaises(ValueError):
            flow.read_design("{ not json")


class Work(unittest.TestCase):
    # A flow's work folder put together from the cases
    def setUp(self):
        self.work = Path(tempfile.mkdtemp())
        self.reports = self.work / "reports" / flow.DESIGN
        self.logs = self.work / "logs" / flow.DESIGN
        self.reports.mkdir(parents=True)
        self.logs.mkdir(parents=True)
        shutil.copy(CASES / "drc_two.rpt", self.reports / "5_route_drc.rpt")
        shutil.copy(CASES / "route_two.log", self.logs / "5_2_route.log")
        shutil.copy(CASES / "corners_reordered.rpt", self.reports / "6_corners.rpt")
        shutil.copy(CASES / "report.json", self.logs / "6_report.json")

    def tearDown(self):
        shutil.rmtree(self.work)

    def test_known_figures(self):
        self.assertEqual(flow.figures(self.work), {
            "route_violations": 2,
            "setup_slack_slow_ns": -121.5, "hold_slack_slow_ns": 0.25,
            "setup_slack_fast_ns": -60.125, "hold_slack_fast_ns": 0.0625,
            "cell_count": 12345, "area_um2": 98765.4321})

    def test_each_missing_report_fails(self):
        for path in (self.reports / "5_route_drc.rpt", self.logs / "5_2_route.log",
                     self.reports / "6_corners.rpt", self.logs / "6_report.json"):
            saved = path.read_bytes()
            path.unlink()
            self.assertEqual(flow.main([str(self.work)]), 1, path.name)
            path.write_bytes(saved)
        self.assertEqual(flow.main([str(self.work)]), 0)

    def test_missing_work_fails(self):
        self.assertEqual(flow.main([str(self.work / "absent")]), 1)


if __name__ == "__main__":
    unittest.main()
