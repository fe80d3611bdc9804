#!/usr/bin/env python3
# Tests of the model sweep's figures (model/sweep.py)

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import sweep  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


class SweepRow(unittest.TestCase):
    def test_known_row(self):
        # from 1.95 us to the end at 4.0 us: 0.796-0.804 V, trapezoidal mean 0.800337 V
        r = sweep.row(CASES / "ripple_known.txt", 1.95, 12.5)
        self.assertAlmostEqual(r["pp_mv"], 8.0, places=6)
        self.assertAlmostEqual(r["err_mv"], 0.337, delta=0.002)
        self.assertAlmostEqual(r["lock_us"], 0.95, places=6)
        self.assertTrue(r["held"])
        self.assertEqual(r["toggles"], 12.5)

    def test_window_start_counts(self):
        # from 3.2 us: 0.798 V (on the way up from 0.796 V) to 0.801 V
        r = sweep.row(CASES / "ripple_known.txt", 3.2, 0.0)
        self.assertAlmostEqual(r["pp_mv"], 3.0, places=6)

    def test_missing_waves_fail(self):
        with self.assertRaises(sweep.SweepError):
            sweep.row(CASES / "absent.txt", 1.0, 0.0)

    def test_window_outside_the_run_fails(self):
        with self.assertRaises(sweep.SweepError):
            sweep.row(CASES / "ripple_known.txt", 5.0, 0.0)

    def test_span_holds_three_whole_periods(self):
        self.assertEqual(sweep.span(1e6), (10.0, 7.0))
        tstop, start = sweep.span(0.3e6)
        self.assertAlmostEqual(tstop - start, 10.0)


if __name__ == "__main__":
    unittest.main()
