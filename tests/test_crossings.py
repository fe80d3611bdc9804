#!/usr/bin/env python3
# Tests of the crossings table (benches/crossings.py)

import io
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import crossings  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings"
BENCHES = ["cmp", "ladder"]


def rows():
    return crossings.read_rows(CASES / "config.toml", root=CASES)


def run_main(folders, config=CASES / "config.toml"):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = crossings.main(["--config", str(config), "--root", str(CASES), "--benches", " ".join(BENCHES),
                                 "--commit", "abc1234", "--command", "make crossings",
                                 "--date", "2026-12-24"] + [str(f) for f in folders])
    return status, out.getvalue(), err.getvalue()


class Crossings(unittest.TestCase):
    def setUp(self):
        self.tmp = Path(tempfile.mkdtemp())
        for name in ("hot", "cold"):
            shutil.copytree(CASES / name, self.tmp / name)

    def tearDown(self):
        shutil.rmtree(self.tmp)

    def misses(self, folders):
        _, _, _, misses = crossings.collect(folders, BENCHES, rows())
        return {(key, bench, name): value for key, bench, name, value, _ in misses}

    def test_known_misses(self):
        # hot: resolve 13.68 > 5, ready -8.68 < 1, |offset| 10.9 > 1; kick 0.71 meets 1.
        # cold: resolve 2.23, ready 2.77, |-0.57| and kick 0.33 meet their rows.
        misses = self.misses([CASES / "hot", CASES / "cold"])
        self.assertEqual(misses, {("hot", "cmp", "resolve_ns"): 13.6759,
                                  ("hot", "cmp", "ready_margin_ns"): -8.6759,
                                  ("hot", "cmp", "offset_mv"): -10.9})

    def test_misses_do_not_depend_on_the_order_of_the_crossings(self):
        self.assertEqual(self.misses([CASES / "hot", CASES / "cold"]),
                         self.misses([CASES / "cold", CASES / "hot"]))

    def test_last_printed_value_is_taken(self):
        # the hot log prints resolve_ns twice: 2.0 by a measure, then 13.6759 by the echo
        figures, errors = crossings.read_figures(CASES / "hot/vdig/spec/cmp/run1/run.log", ["resolve_ns"])
        self.assertEqual(figures["resolve_ns"], 13.6759)
        self.assertEqual(errors, [])

    def test_limits_of_both_senses(self):
        # a min row misses below it and a max row above it, not the other way round
        ready = rows()["cmp.ready_margin_ns"][0]
        resolve = rows()["cmp.resolve_ns"][0]
        self.assertFalse(crossings.judge(0.5, ready))
        self.assertTrue(crossings.judge(2.0, ready))
        self.assertFalse(crossings.judge(10.0, resolve))
        self.assertTrue(crossings.judge(2.5, resolve))
        self.assertFalse(crossings.judge(None, resolve))

    def test_sigma_row_is_applied_to_the_size_of_the_offset(self):
        offset = rows()["cmp.offset_mv"][0]
        self.assertFalse(crossings.judge(-1.5, offset))
        self.assertFalse(crossings.judge(1.5, offset))
        self.assertTrue(crossings.judge(-0.57, offset))

    def test_stretch_rows_are_left_out_and_includes_read(self):
        found = rows()
        self.assertEqual([r["name"] for r in found["cmp.resolve_ns"]], ["cmp_resolve"])
        self.assertNotIn("cmp.window_mv", found)

    def test_conditions_are_read_from_the_decks(self):
        conditions, _, _, _ = crossings.collect([CASES / "hot", CASES / "cold"], BENCHES, rows())
        self.assertEqual(conditions["hot"], {"process": "ss", "vin": 0.95, "temp": 125.0,
                                             "passives": "res wcs, cap wcs, hbt wcs",
                                             "vdig": 1.08})
        # the ladder ran at the corner's VDIG, which it does not use; the cmp's is shown
        self.assertEqual(conditions["cold"]["vdig"], 1.32)
        self.assertEqual(conditions["cold"]["temp"], -40.0)

    def test_table_marks_the_misses(self):
        status, out, err = run_main([CASES / "hot", CASES / "cold"])
        self.assertEqual(status, 0)
        self.assertIn("| resolve_ns | cmp_resolve: ≤ 5, stated at slow | **13.7** | 2.23 |", out)
        self.assertIn("| ready_margin_ns | cmp_ready: ≥ 1 | **-8.68** | 2.77 |", out)
        self.assertIn("| tap_kick_mv | cmp_kick: ≤ 1 | 0.713 | 0.33 |", out)
        self.assertIn("| settle_us | no row | 1.39 | 1.67 |", out)
        self.assertIn("| hot | ss | 0.95 | 1.08 | 125 | res wcs, cap wcs, hbt wcs |", out)
        self.assertIn("commit abc1234", out)
        self.assertIn("schematic", out)
        self.assertEqual(err.count("miss at"), 3)

    def test_figure_lost_to_an_ngspice_error_is_a_miss(self):
        log = self.tmp / "hot/vdig/spec/cmp/run1/run.log"
        text = log.read_text().replace("resolve_ns = 13.6759", "resolve_ns =")
        log.write_text("Error: measure  tdec_below  when(WHEN) : out of interval\n" + text)
        misses = self.misses([self.tmp / "hot"])
        self.assertIn(("hot", "cmp", "resolve_ns"), misses)
        self.assertIsNone(misses["hot", "cmp", "resolve_ns"])
        status, out, _ = run_main([self.tmp / "hot"])
        self.assertEqual(status, 0)
        self.assertIn("**no figure**", out)
        self.assertIn("out of interval", out)

    def test_missing_log_fails(self):
        (self.tmp / "hot/vdig/spec/cmp/run1/run.log").unlink()
        self.assertEqual(run_main([self.tmp / "hot"])[0], 1)

    def test_missing_crossing_fails(self):
        self.assertEqual(run_main([self.tmp / "absent"])[0], 1)

    def test_missing_bench_fails(self):
        shutil.rmtree(self.tmp / "cold/vin/spec/ladder")
        self.assertEqual(run_main([self.tmp / "cold"])[0], 1)

    def test_second_run_fails(self):
        shutil.copytree(self.tmp / "hot/vdig/spec/cmp/run1", self.tmp / "hot/vdig/spec/cmp/run2")
        self.assertEqual(run_main([self.tmp / "hot"])[0], 1)

    def test_garbled_figure_fails(self):
        log = self.tmp / "cold/vdig/spec/cmp/run1/run.log"
        log.write_text(log.read_text().replace("icmp_ua = 22.2", "icmp_ua = 22.2.1"))
        self.assertEqual(run_main([self.tmp / "cold"])[0], 1)

    def test_missing_figure_without_error_fails(self):
        log = self.tmp / "cold/vdig/spec/cmp/run1/run.log"
        log.write_text(log.read_text().replace("tap_kick_mv = 0.33\n", ""))
        self.assertEqual(run_main([self.tmp / "cold"])[0], 1)

    def test_garbled_condition_fails(self):
        deck = self.tmp / "cold/vdig/spec/cmp/run1/run.sp"
        deck.write_text(deck.read_text().replace("* run at ss, 0.95 V", "* run at ss 0.95"))
        self.assertEqual(run_main([self.tmp / "cold"])[0], 1)

    def test_benches_at_different_temperatures_fail(self):
        deck = self.tmp / "cold/vin/spec/ladder/run1/run.sp"
        deck.write_text(deck.read_text().replace("-40 C", "125 C"))
        self.assertEqual(run_main([self.tmp / "cold"])[0], 1)

    def test_empty_commit_fails(self):
        # make crossings-table passes the commit that make crossings recorded; none is an error
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = crossings.main(["--config", str(CASES / "config.toml"), "--root", str(CASES),
                                     "--benches", "cmp ladder", "--commit", "", "--command", "x",
                                     "--date", "2026-12-24", str(CASES / "hot")])
        self.assertEqual(status, 1)

    def test_missing_config_fails(self):
        self.assertEqual(run_main([CASES / "hot"], config=self.tmp / "absent.toml")[0], 1)

    def test_project_rows(self):
        # the rows on the block benches in signoff/tinrail.toml and the locked limits
        found = crossings.read_rows(ROOT / "signoff/tinrail.toml", root=ROOT)
        self.assertEqual(found["cmp.resolve_ns"][0]["max"], 5)
        self.assertEqual(found["cmp.ready_margin_ns"][0]["min"], 1)
        self.assertEqual((found["por.release_v"][0]["min"], found["por.release_v"][0]["max"]),
                         (0.70, 0.93))
        self.assertEqual([r["max"] for r in found["ripple.vout_pp_mv"]], [12])


if __name__ == "__main__":
    unittest.main()
