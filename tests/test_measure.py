#!/usr/bin/env python3
# Tests of the top-level bench figures

import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases" / "measure"


def triangle(t, period):
    """-1 at t = 0, +1 at half a period."""
    x = (t / period) % 1.0
    return 4 * x - 1 if x < 0.5 else 3 - 4 * x


def write(folder, columns, step=1e-9, stop=6e-6):
    """Write a wrdata-style file of the given functions of time."""
    names = ["time"] + list(columns)
    lines = [" ".join(names)]
    count = int(round(stop / step))
    for index in range(count + 1):
        t = index * step
        lines.append(" ".join(f"{value:.9e}" for value in [t] + [f(t) for f in columns.values()]))
    path = Path(folder) / "waves.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(bench, path):
    """Run the command line; return its exit code and the printed figures."""
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = measure.main([bench, str(path)])
    figures = {}
    for line in out.getvalue().splitlines():
        if " = " in line and not line.startswith("note:"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures, out.getvalue() + err.getvalue()


class Helpers(unittest.TestCase):
    def test_mean_of_a_ramp_is_its_middle(self):
        time = [0.0, 1.0, 3.0, 4.0]
        values = [0.0, 1.0, 3.0, 4.0]
        self.assertAlmostEqual(measure.mean(time, values, 1.0, 3.0), 2.0)
        self.assertAlmostEqual(measure.mean(time, values, 0.5, 3.5), 2.0)

    def test_mean_weights_time_not_samples(self):
        # Dense samples at 0 V for 1 s and a single interval at 1 V for 3 s
        time = [i * 0.01 for i in range(101)] + [1.0 + 1e-9, 4.0]
        values = [0.0] * 101 + [1.0, 1.0]
        self.assertAlmostEqual(measure.mean(time, values, 0.0, 4.0), 0.75, places=6)

    def test_peak_to_peak_in_both_orders(self):
        time = [0.0, 1.0, 2.0, 3.0]
        self.assertAlmostEqual(measure.peak_to_peak(time, [0.0, 5.0, -3.0, 0.0], 0.0, 3.0), 8.0)
        self.assertAlmostEqual(measure.peak_to_peak(time, [0.0, -3.0, 5.0, 0.0], 0.0, 3.0), 8.0)

    def test_crossing_sense(self):
        time = [0.0, 1.0, 2.0, 3.0]
        values = [0.0, 1.0, 0.0, 1.0]
        self.assertAlmostEqual(measure.crossing(time, values, 0.5, rising=True), 0.5)
        self.assertAlmostEqual(measure.crossing(time, values, 0.5, rising=False), 1.5)
        self.assertAlmostEqual(measure.crossing(time, values, 0.5, rising=True, after=1.0), 2.5)
        self.assertIsNone(measure.crossing(time, values, 2.0, rising=True))

    def test_window_outside_the_run_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.mean([0.0, 1.0], [0.0, 1.0], 0.5, 1.5)


class Inputs(unittest.TestCase):
    def test_missing_file_fails(self):
        code, figures, text = run("ripple", CASES / "absent.txt")
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})
        self.assertIn("no waveform file", text)

    def test_garbled_value_fails(self):
        code, figures, _ = run("ripple", CASES / "garbled.txt")
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})

    def test_short_row_fails(self):
        code, figures, _ = run("ripple", CASES / "short_row.txt")
        self.assertEqual(code, 1)
        self.assertEqual(figures, {})

    def test_repeated_time_keeps_the_later_point(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "waves.txt"
            path.write_text("time v(vout)\n0 0.0\n1e-9 0.0\n1e-9 1.0\n2e-9 1.0\n")
            waves = measure.read_waves(path)
        self.assertEqual(waves["time"], [0.0, 1e-9, 2e-9])
        self.assertEqual(waves["v(vout)"], [0.0, 1.0, 1.0])

    def test_backward_time_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "waves.txt"
            path.write_text("time v(vout)\n0 0.0\n2e-9 0.0\n1e-9 1.0\n")
            with self.assertRaises(measure.MeasureError):
                measure.read_waves(path)

    def test_missing_vector_fails(self):
        code, figures, text = run("ripple", CASES / "no_lock.txt")
        self.assertEqual(code, 1)
        self.assertIn("v(lock)", text)


class Ripple(unittest.TestCase):
    def waves(self, folder, t_lock, amplitude, offset=0.0, t_lost=None, segment=5, stop=6e-6):
        def lock(t):
            return 1.2 if t >= t_lock and (t_lost is None or t < t_lost) else 0.0
        columns = {
            "v(vout)": lambda t: 0.8 + offset + amplitude / 2 * triangle(t, 1e-6),
            "v(lock)": lock,
            "v(vdig)": lambda t: 1.2,
        }
        for index in range(6):
            columns[f"v(xdut.n{index})"] = (lambda bit: lambda t: 1.2 * ((segment >> bit) & 1))(index)
        return write(folder, columns, step=2e-9, stop=stop)

    def test_known_ripple_lock_and_segment(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, _ = run("ripple", self.waves(folder, 2.0e-6, 0.010, offset=0.003, segment=6))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["lock_us"], 2.0, delta=0.003)
        self.assertAlmostEqual(figures["vout_pp_mv"], 10.0, delta=0.05)
        self.assertAlmostEqual(figures["periods"], 3.0, delta=0.01)
        self.assertAlmostEqual(figures["vout_err_mv"], 3.0, delta=0.05)
        self.assertEqual(figures["seg_n"], 6)

    def test_segment_bits_are_not_swapped(self):
        # 0b000011 and 0b110000 read as 3 and 48
        for segment in (3, 48):
            with self.subTest(segment=segment), tempfile.TemporaryDirectory() as folder:
                _, figures, _ = run("ripple", self.waves(folder, 1.0e-6, 0.004, segment=segment))
                self.assertEqual(figures["seg_n"], segment)

    def test_ripple_counts_the_whole_time_after_lock(self):
        # An 18 mV bump at 5.5 us, on the triangle's +2 mV top, late in the run, is inside the
        # figure: 22 mV p-p against the 4 mV of the first two periods alone
        def vout(t):
            return 0.8 + 0.002 * triangle(t, 1e-6) + (0.018 if 5.5e-6 < t < 5.6e-6 else 0.0)
        with tempfile.TemporaryDirectory() as folder:
            path = self.waves(folder, 1.0e-6, 0.004)
            lines = path.read_text().splitlines()
            rows = [lines[0]]
            for line in lines[1:]:
                words = line.split()
                t = float(words[0])
                words[1] = f"{vout(t):.9e}"
                rows.append(" ".join(words))
            path.write_text("\n".join(rows) + "\n")
            _, figures, _ = run("ripple", path)
        self.assertAlmostEqual(figures["vout_pp_mv"], 22.0, delta=0.1)

    def test_error_below_target_is_positive(self):
        with tempfile.TemporaryDirectory() as folder:
            _, figures, _ = run("ripple", self.waves(folder, 2.0e-6, 0.004, offset=-0.007))
        self.assertAlmostEqual(figures["vout_err_mv"], 7.0, delta=0.05)

    def test_no_lock_gives_no_ripple_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, text = run("ripple", self.waves(folder, 99.0, 0.010))
        self.assertEqual(code, 0)
        self.assertNotIn("vout_pp_mv", figures)
        self.assertIn("LOCK never rose", text)
        self.assertIn("vout_err_mv", figures)
        # The unlocked p-p over the last two periods, a figure that no row judges
        self.assertAlmostEqual(figures["vout_pp_unlocked_mv"], 10.0, delta=0.05)

    def test_a_locked_run_prints_no_unlocked_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            _, figures, _ = run("ripple", self.waves(folder, 1.0e-6, 0.004))
        self.assertNotIn("vout_pp_unlocked_mv", figures)
        self.assertAlmostEqual(figures["vout_pp_mv"], 4.0, delta=0.05)

    def test_late_lock_gives_no_ripple_figure(self):
        # LOCK at 3.5 us in a 6 us run leaves 1.5 periods after the first one
        with tempfile.TemporaryDirectory() as folder:
            _, figures, text = run("ripple", self.waves(folder, 3.5e-6, 0.010))
        self.assertNotIn("vout_pp_mv", figures)
        self.assertIn("too late", text)

    def test_lock_that_falls_before_the_end_gives_no_figure(self):
        # LOCK from 1 us to 5.5 us: the two periods from 2 to 4 us do not count either
        with tempfile.TemporaryDirectory() as folder:
            _, figures, text = run("ripple", self.waves(folder, 1.0e-6, 0.010, t_lost=5.5e-6))
        self.assertNotIn("vout_pp_mv", figures)
        self.assertAlmostEqual(figures["lock_us"], 1.0, delta=0.003)
        self.assertIn("LOCK fell again", text)

    def test_missing_segment_bits_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, {"v(vout)": lambda t: 0.8, "v(lock)": lambda t: 1.2, "v(vdig)": lambda t: 1.2}, stop=4e-6)
            code, _, text = run("ripple", path)
        self.assertEqual(code, 1)
        self.assertIn("xdut.n0", text)


class Regulation(unittest.TestCase):
    def figures(self, vout, stop=2e-6):
        with tempfile.TemporaryDirectory() as folder:
            return run("regulation", write(folder, {"v(vout)": vout}, stop=stop))

    def test_mean_and_pp_over_whole_cycles(self):
        # Recovery ends at 0.4 us; a 4 mV p-p triangle of 0.3 us around 0.79 V after it
        code, figures, _ = self.figures(lambda t: (0.70 if t < 0.4e-6 else 0.79) + 0.002 * triangle(t, 0.3e-6))
        self.assertEqual(code, 0)
        self.assertEqual(figures["cycles"], 4)
        self.assertAlmostEqual(figures["vout_mean_v"], 0.79, delta=2e-5)
        self.assertAlmostEqual(figures["vout_pp_mv"], 4.0, delta=0.05)

    def test_an_asymmetric_cycle_has_its_own_mean(self):
        # 100 ns at +4 mV and 300 ns at -2 mV: the mean over whole cycles is 0.8 V - 0.5 mV
        code, figures, _ = self.figures(lambda t: 0.8 + (0.004 if (t % 400e-9) < 100e-9 else -0.002))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["vout_mean_v"], 0.7995, delta=2e-5)
        self.assertAlmostEqual(figures["vout_pp_mv"], 6.0, delta=0.05)

    def test_settled_output(self):
        code, figures, text = self.figures(lambda t: 0.8 - 0.05 * max(0.0, 1 - t / 0.3e-6) + 0.0003 * triangle(t, 0.1e-6))
        self.assertEqual(code, 0)
        self.assertEqual(figures["cycles"], 0)
        self.assertAlmostEqual(figures["vout_mean_v"], 0.8, delta=2e-4)
        self.assertIn("settled", text)

    def test_fewer_than_two_cycles_gives_no_mean(self):
        # One 0.8 us cycle of 8 mV p-p in the 1.6 us after the recovery
        code, figures, text = self.figures(lambda t: 0.8 + 0.004 * triangle(t, 0.8e-6) if t > 0.4e-6 else 0.7)
        self.assertEqual(code, 0)
        self.assertNotIn("vout_mean_v", figures)
        self.assertIn("fewer than two", text)

    def test_late_recovery_gives_no_mean(self):
        code, figures, text = self.figures(lambda t: 0.7 if t < 1.8e-6 else 0.8)
        self.assertEqual(code, 0)
        self.assertNotIn("vout_mean_v", figures)
        self.assertIn("too late", text)

    def test_overshoot_above_and_below(self):
        # 30 mV above at 0.2 us, 50 mV below at 0.5 us: only the rise counts as overshoot
        bump = lambda t: 0.8 + 0.030 * max(0.0, 1 - abs(t - 0.2e-6) / 0.05e-6) - 0.050 * max(0.0, 1 - abs(t - 0.5e-6) / 0.05e-6)
        code, figures, _ = self.figures(bump)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["overshoot_mv"], 30.0, delta=0.1)
        code, figures, _ = self.figures(lambda t: 0.8 - (bump(t) - 0.8))
        self.assertAlmostEqual(figures["overshoot_mv"], 50.0, delta=0.1)


class Dropout(unittest.TestCase):
    def test_lowest_point_of_the_last_half_microsecond(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, {"v(vout)": lambda t: 0.5 if t < 1e-6 else 0.81 - 0.01 * (1.8e-6 < t < 1.82e-6)}, stop=2e-6)
            _, figures, _ = run("dropout", path)
        self.assertAlmostEqual(figures["vout_min_v"], 0.80, delta=1e-6)

    def test_rising_output_gives_no_minimum(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, {"v(vout)": lambda t: 0.7 + 50e3 * t}, stop=2e-6)
            _, figures, text = run("dropout", path)
        self.assertNotIn("vout_min_v", figures)
        self.assertIn("still moves", text)


class LoadStep(unittest.TestCase):
    def waves(self, folder, dip, peak, ring):
        def vout(t):
            if t < 1.0e-6:
                return 0.8
            if t < 1.1e-6:
                return 0.8 - dip * (t - 1.0e-6) / 0.1e-6
            if t < 1.3e-6:
                return 0.8 - dip + (dip + peak) * (t - 1.1e-6) / 0.2e-6
            if t < 1.5e-6:
                return 0.8 + peak - peak * (t - 1.3e-6) / 0.2e-6
            return 0.8 + ring / 2 * triangle(t, 0.1e-6)
        return write(folder, {
            "v(vout)": vout,
            "v(istep)": lambda t: 1 + 4 * min(1.0, max(0.0, (t - 0.95e-6) / 0.1e-6)),
        }, stop=2.5e-6)

    def test_known_dip_peak_and_ring(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, _ = run("loadstep", self.waves(folder, 0.050, 0.020, 0.006))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["undershoot_mv"], 50.0, delta=0.1)
        self.assertAlmostEqual(figures["overshoot_mv"], 20.0, delta=0.1)
        self.assertAlmostEqual(figures["settled_pp_mv"], 6.0, delta=0.05)

    def test_dip_and_peak_are_not_swapped(self):
        with tempfile.TemporaryDirectory() as folder:
            _, figures, _ = run("loadstep", self.waves(folder, 0.015, 0.045, 0.002))
        self.assertAlmostEqual(figures["undershoot_mv"], 15.0, delta=0.1)
        self.assertAlmostEqual(figures["overshoot_mv"], 45.0, delta=0.1)

    def test_peak_before_a_deeper_second_dip_counts(self):
        # 30 mV dip, 45 mV peak, then a 60 mV dip: the peak between the dips is the overshoot
        def vout(t):
            if t < 1.0e-6:
                return 0.8
            if t < 1.1e-6:
                return 0.8 - 0.030 * (t - 1.0e-6) / 0.1e-6
            if t < 1.2e-6:
                return 0.770 + 0.075 * (t - 1.1e-6) / 0.1e-6
            if t < 1.4e-6:
                return 0.845 - 0.105 * (t - 1.2e-6) / 0.2e-6
            if t < 1.6e-6:
                return 0.740 + 0.060 * (t - 1.4e-6) / 0.2e-6
            return 0.8
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, {
                "v(vout)": vout,
                "v(istep)": lambda t: 1 + 4 * min(1.0, max(0.0, (t - 0.95e-6) / 0.1e-6)),
            }, stop=2.5e-6)
            code, figures, _ = run("loadstep", path)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["undershoot_mv"], 60.0, delta=0.1)
        self.assertAlmostEqual(figures["overshoot_mv"], 45.0, delta=0.1)

    def test_unsettled_start_gives_no_undershoot(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, {
                "v(vout)": lambda t: 0.85 - 40e3 * min(t, 1.0e-6) if t < 1.0e-6 else 0.81 - 40e3 * (t - 1.0e-6),
                "v(istep)": lambda t: 1 + 4 * min(1.0, max(0.0, (t - 0.95e-6) / 0.1e-6)),
            }, stop=2.5e-6)
            code, figures, text = run("loadstep", path)
        self.assertEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("before the step", text)

    def test_no_step_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, {"v(vout)": lambda t: 0.8, "v(istep)": lambda t: 1.0}, stop=2.5e-6)
            code, _, text = run("loadstep", path)
        self.assertEqual(code, 1)
        self.assertIn("never stepped", text)


class StartUp(unittest.TestCase):
    def waves(self, folder, peak, t_hi, t_lo):
        def vout(t):
            if t < 0.5e-6:
                return 0.0
            if t < 1.5e-6:
                return (0.8 + peak) * (t - 0.5e-6) / 1e-6
            if t < 1.7e-6:
                return 0.8 + peak * (1.7e-6 - t) / 0.2e-6
            return 0.8
        return write(folder, {
            "v(vout)": vout,
            "v(vin)": lambda t: 1.1,
            "v(xdut.rst_n)": lambda t: 1.1 * (t >= 0.5e-6),
            "v(xdut.hi)": lambda t: 1.1 * (t >= t_hi),
            "v(xdut.lo)": lambda t: 1.1 * (t < t_lo),
        }, stop=3e-6)

    def test_known_settling_overshoot_and_decisions(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, _ = run("startup", self.waves(folder, 0.030, 0.9e-6, 0.6e-6))
        self.assertEqual(code, 0)
        # Inside 10 mV once the peak has decayed to 10 mV: 1.5 us + 2/3 of 0.2 us
        self.assertAlmostEqual(figures["settle_us"], 1.1333, delta=0.003)
        self.assertAlmostEqual(figures["overshoot_mv"], 30.0, delta=0.1)
        self.assertAlmostEqual(figures["first_hi_us"], 0.4, delta=0.003)
        self.assertAlmostEqual(figures["first_lo_us"], 0.1, delta=0.003)

    def test_decisions_are_not_swapped(self):
        with tempfile.TemporaryDirectory() as folder:
            _, figures, _ = run("startup", self.waves(folder, 0.0, 0.6e-6, 0.9e-6))
        self.assertAlmostEqual(figures["first_hi_us"], 0.1, delta=0.003)
        self.assertAlmostEqual(figures["first_lo_us"], 0.4, delta=0.003)

    def test_not_settled_gives_no_settling_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, {
                "v(vout)": lambda t: 0.8 + 0.02 * triangle(t, 0.2e-6),
                "v(vin)": lambda t: 1.1,
                "v(xdut.rst_n)": lambda t: 1.1 * (t >= 0.5e-6),
                "v(xdut.hi)": lambda t: 0.0,
                "v(xdut.lo)": lambda t: 1.1,
            }, stop=3e-6)
            code, figures, text = run("startup", path)
        self.assertEqual(code, 0)
        self.assertNotIn("settle_us", figures)
        self.assertIn("never left its cleared state", text)


class VdigLate(unittest.TestCase):
    def waves(self, folder, bump, t_release, vdig_at=1.2e-6, start=True):
        """VDIG ramps from vdig_at over 0.2 us, RST_N from t_release over 0.2 us;
        VOUT bumps by `bump` volts at 0.5 us and starts 0.1 us after the release."""
        def ramp(t, t0, top):
            return top * min(1.0, max(0.0, (t - t0) / 0.2e-6))
        def vout(t):
            level = bump * max(0.0, 1 - abs(t - 0.5e-6) / 0.1e-6)
            if start:
                level = max(level, ramp(t, t_release + 0.1e-6, 0.8) if t < t_release + 0.3e-6
                            else 0.8 * min(1.0, 0.8 + (t - t_release - 0.3e-6) / 1e-6))
            return level
        return write(folder, {
            "v(vout)": vout,
            "v(vin)": lambda t: 1.1 * min(1.0, t / 0.2e-6),
            "v(vdig)": lambda t: ramp(t, vdig_at, 1.2),
            "v(xdut.rst_n)": lambda t: ramp(t, t_release, 1.1),
        }, stop=2.6e-6)

    def test_known_peak_and_release(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, _ = run("vdig_late", self.waves(folder, 0.9, 1.5e-6))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["vout_max_v"], 0.9, delta=0.002)
        # VDIG past 0.6 V at 1.3 us (1.4 us at its full level), RST_N past VIN/2 at
        # 1.6 us (1.55 us at VIN/4, 1.7 us at VIN): 0.3 us
        self.assertAlmostEqual(figures["release_after_vdig_us"], 0.3, delta=0.003)

    def test_release_before_vdig_is_negative(self):
        with tempfile.TemporaryDirectory() as folder:
            _, figures, _ = run("vdig_late", self.waves(folder, 0.0, 0.8e-6))
        # RST_N past VIN/2 at 0.9 us, VDIG past half at 1.3 us
        self.assertAlmostEqual(figures["release_after_vdig_us"], -0.4, delta=0.003)
        self.assertAlmostEqual(figures["vout_max_v"], 0.8, delta=0.002)

    def test_no_release_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, text = run("vdig_late", self.waves(folder, 0.0, 5e-6))
        self.assertEqual(code, 1)
        self.assertIn("RST_N never rose", text)

    def test_no_start_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, text = run("vdig_late", self.waves(folder, 0.0, 1.5e-6, start=False))
        self.assertEqual(code, 1)
        self.assertIn("start is not seen", text)

    def test_no_vdig_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, _, text = run("vdig_late", self.waves(folder, 0.0, 1.5e-6, vdig_at=5e-6))
        self.assertEqual(code, 1)


class Fall(unittest.TestCase):
    def waves(self, folder, sign=1.0, lock_fall=1.3e-6, load_to=0.2, stop=3.5e-6):
        def vout(t):
            if t < 1.0e-6:
                return 0.8
            if t < 1.2e-6:
                return 0.8 + sign * 0.04 * (t - 1.0e-6) / 0.2e-6
            if t < 1.6e-6:
                return 0.8 + sign * (0.04 - 0.04 * (t - 1.2e-6) / 0.4e-6)
            return 0.8
        return write(folder, {
            "v(vout)": vout,
            "v(lock)": lambda t: 1.2 if t < lock_fall else 0.0,
            "v(vdig)": lambda t: 1.2,
            "v(istep)": lambda t: 6 + (load_to - 6) * min(1.0, max(0.0, (t - 0.95e-6) / 0.1e-6)),
        }, stop=stop)

    def test_known_recovery_and_lock(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, _ = run("fall", self.waves(folder))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["fall_recover_us"], 0.35, delta=0.005)
        self.assertAlmostEqual(figures["fall_peak_mv"], 40.0, delta=0.1)
        self.assertAlmostEqual(figures["lock_fell_us"], 0.30, delta=0.005)

    def test_a_dip_counts_as_well(self):
        with tempfile.TemporaryDirectory() as folder:
            _, figures, _ = run("fall", self.waves(folder, sign=-1.0))
        self.assertAlmostEqual(figures["fall_recover_us"], 0.35, delta=0.005)
        self.assertAlmostEqual(figures["fall_peak_mv"], 0.0, delta=0.1)

    def test_unlocked_before_the_fall_gives_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            code, figures, text = run("fall", self.waves(folder, lock_fall=0.5e-6))
        self.assertEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("LOCK was low", text)

    def test_rising_load_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, _, text = run("fall", self.waves(folder, load_to=9.0))
        self.assertEqual(code, 1)
        self.assertIn("never fell", text)

    def test_short_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, _, text = run("fall", self.waves(folder, stop=2.5e-6))
        self.assertEqual(code, 1)
        self.assertIn("too soon", text)


class QuiescentCurrent(unittest.TestCase):
    def test_charge_balance(self):
        # 250 uA from VIN, 200 uA of load, 4.7 nF charging at 5 mV/us: 23.5 uA; 26.5 uA is left
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, {
                "i(vin)": lambda t: -250e-6,
                "i(vsense)": lambda t: 200e-6,
                "v(vout)": lambda t: 0.8 + 5e3 * t,
                "v(vesr)": lambda t: 0.0,
                "v(vout_core)": lambda t: 0.8 + 5e3 * t,
            }, stop=2e-6)
            code, figures, _ = run("iq", path)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["iq_ua"], 250 - 200 - 23.5 - 0.005, delta=0.01)

    def test_sign_of_the_supply_current(self):
        # A source that takes current in (positive i(vin)) gives a negative figure, not the same one
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, {
                "i(vin)": lambda t: 250e-6,
                "i(vsense)": lambda t: 200e-6,
                "v(vout)": lambda t: 0.8,
                "v(vesr)": lambda t: 0.0,
                "v(vout_core)": lambda t: 0.8,
            }, stop=2e-6)
            _, figures, _ = run("iq", path)
        self.assertAlmostEqual(figures["iq_ua"], -450.0, delta=0.01)


if __name__ == "__main__":
    unittest.main(verbosity=2)
