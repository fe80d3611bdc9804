#!/usr/bin/env python3
# Tests of the model bench's parsing, fit and figures (model/model_bench.py)

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import model_bench  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
MEASURE_CASES = ROOT / "tests" / "cases" / "measure"


def write_iv(path, k, vt, theta):
    """A DC sweep table in unit_iv.sp's layout from a known unit law."""
    lines = [" v-sweep        v(vin)         v(vout_f)      i(vof)"]
    for a in range(23):
        v_in = 0.85 + 0.025 * a
        for b in range(19):
            v_out = 0.40 + 0.05 * b
            v_sd = v_in - v_out
            amps = k * ((v_in - vt) - v_sd / 2) * v_sd / (1 + theta * (v_in - vt)) if v_sd > 0 else 0.0
            lines.append(f" {v_in:.7e} {v_in:.7e} {v_out:.7e} {amps:.7e}")
    path.write_text("\n".join(lines) + "\n")


class Figures(unittest.TestCase):
    def test_known_log(self):
        found = model_bench.figures((CASES / "block.log").read_text(), ("vref_h_v", "vref_l_v", "offset_mv", "resolve_ns"), "case")
        self.assertAlmostEqual(found["vref_h_v"], 0.8029315)
        self.assertAlmostEqual(found["vref_l_v"], 0.7969386)
        self.assertAlmostEqual(found["resolve_ns"], 1.0953)

    def test_last_printed_value_counts(self):
        found = model_bench.figures((CASES / "block.log").read_text(), ("offset_mv",), "case")
        self.assertAlmostEqual(found["offset_mv"], 0.2014)

    def test_missing_figure_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.figures((CASES / "block.log").read_text(), ("offset_mv", "ton_ns"), "case")

    def test_not_a_number_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.figures((CASES / "block_nan.log").read_text(), ("offset_mv",), "case")


class UnitLaw(unittest.TestCase):
    def test_fit_recovers_a_known_law(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "iv.txt"
            write_iv(path, 6.9e-3, 0.54, 0.88)
            law = model_bench.fit_unit(model_bench.read_iv(path), 1.1)
        self.assertAlmostEqual(law["vt"], 0.54, delta=0.003)
        self.assertAlmostEqual(law["theta"], 0.88, delta=0.03)
        self.assertAlmostEqual(law["k"] / 6.9e-3, 1.0, delta=0.01)
        self.assertLess(law["worst"], 0.002)
        # the unit current at VIN 1.1 V, VSD 0.3 V: 6.9e-3 * 0.41 * 0.3 / 1.4928 = 0.5685 mA
        self.assertAlmostEqual(model_bench.unit_current(law, 1.1, 0.3), 0.5685e-3, delta=0.003e-3)

    def test_twice_the_current_gives_twice_k(self):
        with tempfile.TemporaryDirectory() as folder:
            one, two = Path(folder) / "one.txt", Path(folder) / "two.txt"
            write_iv(one, 1.0e-3, 0.5, 0.5)
            write_iv(two, 2.0e-3, 0.5, 0.5)
            k1 = model_bench.fit_unit(model_bench.read_iv(one), 1.1)["k"]
            k2 = model_bench.fit_unit(model_bench.read_iv(two), 1.1)["k"]
        self.assertAlmostEqual(k2 / k1, 2.0, delta=0.01)

    def test_missing_table_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.read_iv(CASES / "absent.txt")

    def test_garbled_table_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.read_iv(CASES / "iv_garbled.txt")

    def test_too_few_points_near_vin_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "iv.txt"
            write_iv(path, 1.0e-3, 0.5, 0.5)
            with self.assertRaises(model_bench.BenchError):
                model_bench.fit_unit(model_bench.read_iv(path), 2.5)


class Ripple(unittest.TestCase):
    def test_known_ripple(self):
        # LOCK crosses half of VDIG at 0.95 us (0 V at 0.9 us, 1.2 V at 1.0 us); the 20 mV
        # spike at 1.5 us lies before the window, which starts one period later, at 1.95 us
        found = model_bench.ripple_figure(CASES / "ripple_known.txt", "case")
        self.assertAlmostEqual(found["lock_us"], 0.95, places=6)
        self.assertAlmostEqual(found["vout_pp_mv"], 8.0, places=6)

    def test_no_lock_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.ripple_figure(MEASURE_CASES / "no_lock.txt", "case")

    def test_missing_waves_fail(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.ripple_figure(CASES / "absent.txt", "case")


class ToggleRatio(unittest.TestCase):
    def test_known_ratio_in_both_orders(self):
        self.assertAlmostEqual(model_bench.toggle_ratio(95.0, 190.0), 0.5)
        self.assertAlmostEqual(model_bench.toggle_ratio(190.0, 95.0), 2.0)

    def test_no_toggles_without_burst_mode_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.toggle_ratio(95.0, 0.0)


class Decks(unittest.TestCase):
    def test_listed_blocks_come_from_the_netlist(self):
        deck = model_bench.build_deck("benches/cmp.sp", "/h.spice", "/n.spice", {"vdd": 0.95, "vdig": 1.08})
        self.assertIn(".subckt window_cmp", deck)
        self.assertNotIn(".subckt cmp_strongarm", deck)
        self.assertNotIn(".subckt ref_ladder", deck)
        self.assertTrue(deck.splitlines()[1] == ".include /h.spice" and deck.splitlines()[2] == ".include /n.spice")

    def test_corner_parameters_follow_the_decks_own(self):
        deck = model_bench.build_deck("benches/array.sp", "/h.spice", "/n.spice", {"vdd": 0.95, "vdig": 1.08})
        lines = deck.splitlines()
        own = lines.index(".param vdd=1.1 vdig=1.2")
        corner = lines.index(".param vdd=0.95")
        self.assertLess(own, corner)
        self.assertLess(corner, lines.index(".control"))

    def test_missing_include_fails(self):
        with tempfile.TemporaryDirectory(dir=ROOT / "build" if (ROOT / "build").is_dir() else None) as folder:
            deck = Path(folder) / "deck.sp"
            deck.write_text("* deck\n.include nothing_here.sp\n.end\n")
            with self.assertRaises(model_bench.BenchError):
                model_bench.build_deck(deck, "/h.spice", "/n.spice", {})


if __name__ == "__main__":
    unittest.main()
