#!/usr/bin/env python3
# Tests of the simulation-cost figures

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import sim_cost  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sim_cost"


class SimCost(unittest.TestCase):
    def test_known_log(self):
        # 500 s over 2 us; 1600 accepted points over 200 clocks; 400 of 2000 rejected; 9000 iterations
        figures = sim_cost.cost(sim_cost.read_log(CASES / "run.log"))
        self.assertAlmostEqual(figures["cpu_s_per_us"], 250.0)
        self.assertAlmostEqual(figures["timepoints_per_clock"], 8.0)
        self.assertAlmostEqual(figures["rejected_share"], 0.2)
        self.assertAlmostEqual(figures["iterations_per_timepoint"], 4.5)

    def test_total_time_is_not_taken_for_transient_time(self):
        figures = sim_cost.cost(sim_cost.read_log(CASES / "run.log"))
        self.assertNotAlmostEqual(figures["cpu_s_per_us"], 505.5 / 2)

    def test_missing_field_fails(self):
        with self.assertRaises(ValueError):
            sim_cost.read_log(CASES / "no_rejected.log")

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            sim_cost.read_log(CASES / "garbled.log")

    def test_missing_log_fails(self):
        self.assertEqual(sim_cost.main([str(CASES / "absent.log")]), 1)

    def test_table_sums_runs_of_one_deck_and_corner(self):
        # regulation at tt: 1.6 + 1.0 us, 400 + 380 s -> 780 / 2.6 = 300 CPU-s per us
        lines = sim_cost.table(sorted(CASES.glob("table/*/*/run.log")))
        self.assertIn("| regulation | tt | 2 | 2.60 | 780 | 300 |", lines)
        self.assertIn("| ripple | slow | 1 | 6.50 | 1950 | 300 |", lines)
        self.assertIn("| ripple | tt | 1 | 6.50 | 1300 | 200 |", lines)
        self.assertEqual(lines[-1], "| all | | 4 | 15.60 | 4030 | 258 |")

    def test_table_does_not_depend_on_the_order_of_the_logs(self):
        logs = sorted(CASES.glob("table/*/*/run.log"))
        self.assertEqual(sim_cost.table(logs), sim_cost.table(list(reversed(logs))))

    def test_table_with_no_logs_fails(self):
        self.assertEqual(sim_cost.main(["--table"]), 1)
        with self.assertRaises(ValueError):
            sim_cost.table([])

    def test_table_with_a_garbled_log_fails(self):
        logs = sorted(CASES.glob("table/*/*/run.log")) + [CASES / "garbled.log"]
        self.assertEqual(sim_cost.main(["--table"] + [str(log) for log in logs]), 1)


if __name__ == "__main__":
    unittest.main(verbosity=2)
