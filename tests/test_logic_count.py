#!/usr/bin/env python3
# Tests of the logic bench's failure count (benches/logic_count.py)

import io
import sys
import unittest
from contextlib import redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic_count  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"


class LogicCount(unittest.TestCase):
    def test_known_log(self):
        passed, failures, misses = logic_count.count((CASES / "known.log").read_text())
        self.assertEqual(passed, 3)
        self.assertEqual(failures, ["tt_dc_1.50mA_steps"])
        self.assertEqual(misses, ["tt_ripple_held", "tt_ripple_stop"])

    def test_printed_failures_count_listed_misses_too(self):
        out = io.StringIO()
        with redirect_stdout(out):
            self.assertEqual(logic_count.main([str(CASES / "known.log")]), 0)
        lines = out.getvalue().splitlines()
        self.assertIn("failures = 3", lines)
        self.assertIn("unlisted_failures = 1", lines)
        self.assertIn("listed_misses = 2", lines)
        self.assertIn("failed: tt_dc_1.50mA_steps", lines)

    def test_missing_summary_fails(self):
        with self.assertRaises(logic_count.CountError):
            logic_count.count((CASES / "no_summary.log").read_text())

    def test_fail_lines_against_summary_fail(self):
        with self.assertRaises(logic_count.CountError):
            logic_count.count((CASES / "disagree.log").read_text())

    def test_missing_log_fails(self):
        self.assertEqual(logic_count.main([str(CASES / "absent.log")]), 1)

    def test_empty_log_fails(self):
        with self.assertRaises(logic_count.CountError):
            logic_count.count("")


if __name__ == "__main__":
    unittest.main()
