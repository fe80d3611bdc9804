#!/usr/bin/env python3
# Top-level bench figures

import argparse
import math
import os
import sys
from pathlib import Path

VOUT_TARGET = 0.8
SETTLE_BAND = 0.01
RIPPLE_PERIOD = 1e-6
DRIFT_LIMIT = 5e-3
RECOVERED_BAND = 15e-3
SETTLED_SPAN = 0.3e-6
SETTLED_PP = 1.5e-3
CYCLE_HYSTERESIS = 1e-3


class MeasureError(Exception):
    pass


def read_waves(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: the first line names no vectors")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} vectors")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")

    # Time points closer than the printed digits repeat a time: keep the later one
    keep = [index for index in range(len(time)) if index + 1 == len(time) or time[index + 1] > time[index]]
    columns = {name: [values[index] for index in keep] for name, values in columns.items()}
    if len(columns["time"]) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    return columns


def vector(waves, name):
    if name not in waves:
        raise MeasureError(f"the waveforms hold no {name}")
    return waves[name]


def value_at(time, values, t):
    """Linear interpolation at t, which must lie within the data."""
    if t < time[0] or t > time[-1]:
        raise MeasureError(f"{t:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= t:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (t - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def window(time, values, start, stop):
    """The samples within [start, stop], with interpolated end points."""
    if stop <= start:
        raise MeasureError(f"empty window {start:.4g} to {stop:.4g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the run, which ends at {time[-1]:.4g} s")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    return points


def mean(time, values, start, stop):
    """Time average, trapezoidal, over [start, stop]."""
    points = window(time, values, start, stop)
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def minimum(time, values, start, stop):
    return min(v for _, v in window(time, values, start, stop))


def maximum(time, values, start, stop):
    return max(v for _, v in window(time, values, start, stop))


def peak_to_peak(time, values, start, stop):
    return maximum(time, values, start, stop) - minimum(time, values, start, stop)


def drift(time, values, start, stop):
    """Mean of the second half of [start, stop] less the mean of the first half."""
    middle = (start + stop) / 2
    return mean(time, values, middle, stop) - mean(time, values, start, middle)


def crossing(time, values, level, rising, after=None):
    """First time after `after` at which values cross level in the given sense, or None."""
    for index in range(1, len(time)):
        if after is not None and time[index] <= after:
            continue
        v0, v1 = values[index - 1], values[index]
        if (rising and v0 < level <= v1) or (not rising and v0 > level >= v1):
            t0, t1 = time[index - 1], time[index]
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    return None


def ripple(waves):
    """Lock time, VOUT p-p from one period after LOCK to the end, the segment's size, and the mean error.

    The p-p spans the whole time from one ripple period after LOCK to the end of the run,
    which must hold at least two periods, and there is none when LOCK falls before the end."""
    time = vector(waves, "time")
    vout = vector(waves, "v(vout)")
    lock = vector(waves, "v(lock)")
    level = vector(waves, "v(vdig)")[0] / 2
    bits = [vector(waves, f"v(xdut.n{index})") for index in range(6)]
    figures, notes = {}, []
    end = time[-1]

    # LOCK must already be high at the first time point to count from there
    t_lock = time[0] if lock[0] >= level else crossing(time, lock, level, rising=True)
    if t_lock is None:
        notes.append("LOCK never rose, so there is no ripple figure")
        # For a run with burst mode off, or one that never locked: p-p over the last two periods
        figures["vout_pp_unlocked_mv"] = peak_to_peak(time, vout, end - 2 * RIPPLE_PERIOD, end) * 1e3
    else:
        figures["lock_us"] = t_lock * 1e6
        start = t_lock + RIPPLE_PERIOD
        t_lost = crossing(time, lock, level, rising=False, after=t_lock)
        if t_lost is not None:
            notes.append(f"LOCK fell again at {t_lost * 1e6:.3f} us, so there is no ripple figure")
        elif end - start < 2 * RIPPLE_PERIOD:
            notes.append(f"LOCK rose at {t_lock * 1e6:.3f} us, too late for two ripple periods after one more")
        else:
            figures["vout_pp_mv"] = peak_to_peak(time, vout, start, end) * 1e3
            figures["periods"] = (end - start) / RIPPLE_PERIOD
            figures["seg_n"] = sum(1 << index for index, bit in enumerate(bits) if bit[-1] >= level)

    # Mean over the last two whole ripple periods
    figures["vout_err_mv"] = abs(mean(time, vout, end - 2 * RIPPLE_PERIOD, end) - VOUT_TARGET) * 1e3
    return figures, notes


def regulation(waves):
    """Mean VOUT and its p-p over whole limit cycles once recovered, and the overshoot after release.

    The recovery from the release ends when VOUT last leaves 0.8 V +-15 mV, at least 0.3 us
    before the end. VOUT has then settled when its p-p over the last 0.3 us is within 1.5 mV;
    otherwise it cycles, a cycle running from one upward crossing of the middle level to the
    next with 1 mV of hysteresis, and at least two whole cycles are needed."""
    time = vector(waves, "time")
    vout = vector(waves, "v(vout)")
    end = time[-1]
    figures, notes = {}, []
    figures["overshoot_mv"] = max(0.0, max(vout) - VOUT_TARGET) * 1e3

    t_start = time[0]
    for index, (t, v) in enumerate(zip(time, vout)):
        if abs(v - VOUT_TARGET) > RECOVERED_BAND:
            t_start = time[min(index + 1, len(time) - 1)]
    if end - t_start < SETTLED_SPAN:
        notes.append(f"VOUT was last {RECOVERED_BAND * 1e3:.0f} mV off 0.8 V {(end - t_start) * 1e9:.0f} ns "
                     "before the end, too late for a mean")
        return figures, notes
    if peak_to_peak(time, vout, end - SETTLED_SPAN, end) <= SETTLED_PP:
        figures["cycles"] = 0
        figures["vout_mean_v"] = mean(time, vout, end - SETTLED_SPAN, end)
        figures["vout_pp_mv"] = peak_to_peak(time, vout, end - SETTLED_SPAN, end) * 1e3
        notes.append(f"VOUT settled over the last {SETTLED_SPAN * 1e9:.0f} ns")
        return figures, notes
    low = minimum(time, vout, t_start, end)
    high = maximum(time, vout, t_start, end)

    # Upward crossings of the middle level, each after a dip below it by the hysteresis
    middle = (low + high) / 2
    starts, armed = [], False
    for t, v in zip(time, vout):
        if t < t_start:
            continue
        if v < middle - CYCLE_HYSTERESIS / 2:
            armed = True
        elif armed and v > middle + CYCLE_HYSTERESIS / 2:
            starts.append(t)
            armed = False
    if len(starts) < 3:
        notes.append(f"{max(0, len(starts) - 1)} whole limit cycles after the recovery, fewer than two, so there is no mean")
        return figures, notes
    figures["cycles"] = len(starts) - 1
    figures["vout_mean_v"] = mean(time, vout, starts[0], starts[-1])
    figures["vout_pp_mv"] = peak_to_peak(time, vout, starts[0], starts[-1]) * 1e3
    return figures, notes


def dropout(waves, span):
    """Lowest VOUT over the last `span` seconds, once settled."""
    time = vector(waves, "time")
    vout = vector(waves, "v(vout)")
    end = time[-1]
    moved = drift(time, vout, end - span, end)
    if abs(moved) > DRIFT_LIMIT:
        return {}, [f"VOUT still moves by {moved * 1e3:.1f} mV across the last {span * 1e9:.0f} ns, so there is no minimum"]
    return {"vout_min_v": minimum(time, vout, end - span, end)}, []


def loadstep(waves, before, settle):
    """Dip below the level before the step, the highest point above that level after the step, and p-p once settled.

    The overshoot is taken over the whole settling time, not after the lowest point only: when a
    later dip is the deeper one, the peak between the two dips is still an overshoot."""
    time = vector(waves, "time")
    vout = vector(waves, "v(vout)")
    step = vector(waves, "v(istep)")
    middle = (step[0] + step[-1]) / 2
    t_step = crossing(time, step, middle, rising=step[-1] > step[0])
    if t_step is None:
        raise MeasureError("the load never stepped")
    t_start = t_step
    level = mean(time, vout, t_start - before, t_start)
    moved = drift(time, vout, t_start - before, t_start)
    if abs(moved) > DRIFT_LIMIT:
        return {}, [f"VOUT still moves by {moved * 1e3:.1f} mV before the step, so there is no undershoot"]

    # Lowest and highest points within the settling time
    points = window(time, vout, t_start, t_start + settle)
    t_low, v_low = min(points, key=lambda point: point[1])
    t_high, v_high = max(points, key=lambda point: point[1])
    end = time[-1]
    if end - (t_start + settle) < 0.2e-6:
        raise MeasureError("the run ends too soon after the settling time for a settled p-p")
    return {
        "undershoot_mv": (level - v_low) * 1e3,
        "overshoot_mv": max(0.0, v_high - level) * 1e3,
        "settled_pp_mv": peak_to_peak(time, vout, t_start + settle, end) * 1e3,
    }, [f"step at {t_step * 1e6:.3f} us, lowest point {(t_low - t_step) * 1e9:.0f} ns and highest {(t_high - t_step) * 1e9:.0f} ns after it"]


def startup(waves, final_span):
    """Settling from RST_N release to within 10 mV of final VOUT, the overshoot, and each comparator's first decision."""
    time = vector(waves, "time")
    vout = vector(waves, "v(vout)")
    vin = vector(waves, "v(vin)")
    rst_n = vector(waves, "v(xdut.rst_n)")
    figures, notes = {}, []
    end = time[-1]

    # RST_N release at half of VIN
    half = [v / 2 for v in vin]
    difference = [r - h for r, h in zip(rst_n, half)]
    t_release = crossing(time, difference, 0.0, rising=True)
    if t_release is None:
        raise MeasureError("RST_N never rose above half of VIN")
    final = mean(time, vout, end - final_span, end)

    # Last time outside the band; still outside within the final span means not settled
    t_out = None
    for t, v in zip(time, vout):
        if t > t_release and abs(v - final) > SETTLE_BAND:
            t_out = t
    if t_out is None:
        figures["settle_us"] = 0.0
    elif t_out > end - final_span:
        notes.append("VOUT is not within 10 mV of its final value before the final span, so there is no settling figure")
    else:
        figures["settle_us"] = (t_out - t_release) * 1e6
    figures["overshoot_mv"] = max(0.0, maximum(time, vout, t_release, end) - final) * 1e3
    figures["release_us"] = t_release * 1e6

    # First decision after release: the latches clear to "VOUT below", so HI leaves its
    # cleared 0 and LO its cleared 1
    for name, rising in (("hi", True), ("lo", False)):
        signal = vector(waves, f"v(xdut.{name})")
        difference = [s - h for s, h in zip(signal, half)]
        t_first = crossing(time, difference, 0.0, rising=rising, after=t_release)
        if t_first is None:
            notes.append(f"{name.upper()} never left its cleared state")
        else:
            figures[f"first_{name}_us"] = (t_first - t_release) * 1e6
    return figures, notes


def iq(waves, span):
    """Mean VIN current less the load current and the charge stored on VOUT, over the last `span` seconds."""
    time = vector(waves, "time")
    end = time[-1]
    start = end - span
    i_vin = -mean(time, vector(waves, "i(vin)"), start, end)
    i_load = mean(time, vector(waves, "i(vsense)"), start, end)

    # The package capacitor behind its ESR, and the strap capacitor
    package = [v - e for v, e in zip(vector(waves, "v(vout)"), vector(waves, "v(vesr)"))]
    strap = vector(waves, "v(vout_core)")
    stored = (4.7e-9 * (value_at(time, package, end) - value_at(time, package, start))
              + 1e-12 * (value_at(time, strap, end) - value_at(time, strap, start))) / span
    return {"iq_ua": (i_vin - i_load - stored) * 1e6}, []


def fall(waves, band, within):
    """Locked load fall: the time VOUT needs to stay within `band` of 0.8 V, and when LOCK falls."""
    time = vector(waves, "time")
    vout = vector(waves, "v(vout)")
    lock = vector(waves, "v(lock)")
    step = vector(waves, "v(istep)")
    level = vector(waves, "v(vdig)")[0] / 2
    middle = (step[0] + step[-1]) / 2
    if step[-1] >= step[0]:
        raise MeasureError("the load never fell")
    t_step = crossing(time, step, middle, rising=False)
    if t_step is None:
        raise MeasureError("the load never fell")
    if value_at(time, lock, t_step) < level:
        return {}, ["LOCK was low when the load fell, so the case did not run"]
    end = time[-1]
    if end - t_step < within + 0.2e-6:
        raise MeasureError("the run ends too soon after the fall")

    # Last time outside the band after the fall
    t_out = None
    for t, v in zip(time, vout):
        if t > t_step and abs(v - VOUT_TARGET) > band:
            t_out = t
    figures = {"fall_peak_mv": (maximum(time, vout, t_step, end) - VOUT_TARGET) * 1e3}
    notes = []
    if t_out is None:
        figures["fall_recover_us"] = 0.0
    elif t_out > end - 0.2e-6:
        notes.append(f"VOUT is still more than {band * 1e3:.0f} mV off 0.8 V near the end of the run")
    else:
        figures["fall_recover_us"] = (t_out - t_step) * 1e6
    t_lost = crossing(time, lock, level, rising=False, after=t_step)
    if t_lost is None:
        notes.append("LOCK stayed high after the fall")
    else:
        figures["lock_fell_us"] = (t_lost - t_step) * 1e6
    return figures, notes


def vdig_late(waves):
    """Highest VOUT over the run, and RST_N's release after VDIG has come up.

    RST_N is the POR's output on VIN; it must stay low until VDIG is past half its
    final level and rise within the run, and VOUT must then pass half its target,
    so that the start after the release is seen."""
    time = vector(waves, "time")
    vout = vector(waves, "v(vout)")
    vin = vector(waves, "v(vin)")
    vdig = vector(waves, "v(vdig)")
    rst_n = vector(waves, "v(xdut.rst_n)")
    t_vdig = crossing(time, vdig, vdig[-1] / 2, rising=True)
    if t_vdig is None:
        raise MeasureError("VDIG never rose")
    difference = [r - v / 2 for r, v in zip(rst_n, vin)]
    t_release = crossing(time, difference, 0.0, rising=True)
    if t_release is None:
        raise MeasureError("RST_N never rose above half of VIN")
    # The start must be seen: VOUT past half of its target after the release
    if crossing(time, vout, VOUT_TARGET / 2, rising=True, after=t_release) is None:
        raise MeasureError("VOUT never rose past 0.4 V after RST_N's release: the start is not seen")
    return {
        "vout_max_v": maximum(time, vout, time[0], time[-1]),
        "release_after_vdig_us": (t_release - t_vdig) * 1e6,
    }, []


BENCHES = {
    "ripple": lambda waves: ripple(waves),
    "regulation": lambda waves: regulation(waves),
    "dropout": lambda waves: dropout(waves, 0.5e-6),
    "loadstep": lambda waves: loadstep(waves, 0.3e-6, 1.0e-6),
    "startup": lambda waves: startup(waves, 0.3e-6),
    "iq": lambda waves: iq(waves, 1.0e-6),
    "fall": lambda waves: fall(waves, 0.025, 2.0e-6),
    "vdig_late": lambda waves: vdig_late(waves),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print a top-level bench's figures from its waveforms.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("waves", nargs="?", help="wrdata file (default: waves.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = args.waves or Path(os.environ.get("SIGNOFF_DIR", ".")) / "waves.txt"
    try:
        figures, notes = BENCHES[args.bench](read_waves(path))
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
