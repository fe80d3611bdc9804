#!/usr/bin/env python3
# The model over one condition of the ripple case at a time, and a small table.
#
#   sweep.py VVP TABLE NAME VALUE [VALUE ...]
#
# NAME is a plusarg of model/model_tb.sv (iload, vin, ripple_pp, ripple_hz, burst); the
# others stay at the ripple condition (VIN 1.1 V, 2 mA, 50 mV p-p at 1 MHz, burst on).
# Each run lasts 8 ripple periods after 2 us, at least 6.5 us. The table gives, over the
# last 3 whole ripple periods: VOUT p-p, mean VOUT less 0.8 V, switch toggles per period,
# and when LOCK rose and whether it held to the end.

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CONDITION = {"vin": 1.1, "iload": 2e-3, "ripple_pp": 0.05, "ripple_hz": 1e6, "burst": 1}
UNITS = {"vin": ("VIN centre", "V", 1), "iload": ("load", "mA", 1e3), "ripple_pp": ("ripple", "mV p-p", 1e3),
         "ripple_hz": ("ripple frequency", "MHz", 1e-6), "burst": ("BURST_EN", "", 1)}


class SweepError(Exception):
    pass


def span(ripple_hz):
    """Run length and the start of the 3 whole periods at its end, us."""
    period = 1e6 / ripple_hz
    tstop = max(6.5, 2.0 + 8 * period)
    return tstop, tstop - 3 * period


def row(waves_path, count_from_us, toggles_per_period):
    """Figures of one run from its waveforms: VOUT p-p and mean error over the counted
    periods, LOCK's rise and whether it held."""
    try:
        waves = measure.read_waves(waves_path)
        time, vout = waves["time"], measure.vector(waves, "v(vout)")
        lock = measure.vector(waves, "v(lock)")
        level = measure.vector(waves, "v(vdig)")[0] / 2
        start, end = count_from_us * 1e-6, time[-1]
        pp = measure.peak_to_peak(time, vout, start, end) * 1e3
        err = (measure.mean(time, vout, start, end) - measure.VOUT_TARGET) * 1e3
    except measure.MeasureError as error:
        raise SweepError(f"{waves_path}: {error}") from None
    t_lock = time[0] if lock[0] >= level else measure.crossing(time, lock, level, rising=True)
    held = t_lock is not None and measure.crossing(time, lock, level, rising=False, after=t_lock) is None
    return {"pp_mv": pp, "err_mv": err, "toggles": toggles_per_period,
            "lock_us": t_lock * 1e6 if t_lock is not None else None, "held": held}


def run(vvp, folder, name, value):
    settings = dict(CONDITION)
    settings[name] = value
    tstop, count_from = span(settings["ripple_hz"])
    waves = folder / f"{name}_{value:g}.txt"
    args = [f"+{key}={val:g}" for key, val in settings.items()]
    args += [f"+tstop_us={tstop:g}", f"+count_from_us={count_from:g}", f"+waves={waves}"]
    result = subprocess.run(["vvp", "-n", str(vvp)] + args, capture_output=True, text=True)
    if result.returncode != 0 or "model_done = 1" not in result.stdout:
        raise SweepError(f"model run {name}={value:g} failed: {result.stdout[-400:]}{result.stderr[-400:]}")
    toggles = None
    for line in result.stdout.splitlines():
        if line.startswith("toggles_per_period = "):
            toggles = float(line.split("=")[1])
    if toggles is None:
        raise SweepError(f"model run {name}={value:g} printed no toggles_per_period")
    return row(waves, count_from, toggles)


def table(name, values, rows):
    label, unit, scale = UNITS[name]
    head = f"| {label} ({unit}) |" if unit else f"| {label} |"
    lines = [head + " VOUT p-p (mV) | mean VOUT - 0.8 V (mV) | toggles per period | LOCK (us) |",
             "|---|---|---|---|---|"]
    for value, r in zip(values, rows):
        lock = "never" if r["lock_us"] is None else f"{r['lock_us']:.2f}" + ("" if r["held"] else ", lost")
        lines.append(f"| {value * scale:g} | {r['pp_mv']:.2f} | {r['err_mv']:+.2f} | {r['toggles']:.1f} | {lock} |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 4 or argv[2] not in CONDITION:
        print("usage: sweep.py VVP TABLE NAME VALUE [VALUE ...]", file=sys.stderr)
        return 2
    vvp, out, name = Path(argv[0]), Path(argv[1]), argv[2]
    try:
        values = [float(word) for word in argv[3:]]
    except ValueError:
        print(f"sweep: not a number among {argv[3:]}", file=sys.stderr)
        return 2
    folder = out.parent / (out.stem + "_waves")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        rows = [run(vvp, folder, name, value) for value in values]
    except SweepError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    text = table(name, values, rows)
    out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
