#!/usr/bin/env python3
"""The datasheet's main curves from the run folders of one `signoff run` (make datasheet-plots).

Reads SPEC/<bench>/<run>/waves.txt and post.log as the benches wrote them and writes small PNGs:
  ds_startup.png     VOUT from the VIN ramp at each corner and both loads
  ds_loadstep.png    VOUT over the 1 to 5 mA step at each corner
  ds_ripple.png      VOUT and LOCK in the ripple condition at each corner (burst mode on)
  ds_regulation.png  mean VOUT against load and VIN, every corner and sample that printed a mean
The caption names the run (LABEL) and says the curves are schematic or extracted, as given.
A missing folder or wave file stops the script: no plot is drawn from part of a run.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
SIZE = (6.4, 3.4)
DPI = 80


def runs(spec, bench):
    folder = spec / bench
    found = sorted(p for p in folder.iterdir() if (p / "waves.txt").is_file()) if folder.is_dir() else []
    if not found:
        raise SystemExit(f"plot_datasheet: no runs with waves.txt under {folder}")
    return found


def corner_of(run):
    return run.name.split("_")[0]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def startup(spec, out, label):
    figure, axis = plt.subplots(figsize=SIZE)
    for run in runs(spec, "startup"):
        waves = measure.read_waves(run / "waves.txt")
        load = "0.2 mA" if "0.0002" in run.name else "10 mA"
        style = "-" if load == "10 mA" else "--"
        axis.plot([t * 1e6 for t in waves["time"]], [v * 1e3 for v in waves["v(vout)"]], style,
                  color=COLOURS[corner_of(run)], linewidth=0.7, label=f"{corner_of(run)}, {load}")
    axis.set_xlabel("time from the VIN ramp's start (us)")
    axis.set_ylabel("VOUT (mV)")
    axis.set_title(f"start-up, VIN ramp to the corner's VIN\n({label})", fontsize=8)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, out / "ds_startup.png")


def loadstep(spec, out, label):
    figure, axis = plt.subplots(figsize=SIZE)
    for run in runs(spec, "loadstep"):
        waves = measure.read_waves(run / "waves.txt")
        axis.plot([t * 1e6 for t in waves["time"]], [v * 1e3 for v in waves["v(vout)"]],
                  color=COLOURS[corner_of(run)], linewidth=0.7, label=corner_of(run))
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (mV)")
    axis.set_title(f"load step 1 to 5 mA, VIN 1.1 V\n({label})", fontsize=8)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, out / "ds_loadstep.png")


def ripple(spec, out, label):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), height_ratios=[3, 1])
    for run in runs(spec, "ripple"):
        waves = measure.read_waves(run / "waves.txt")
        time = [t * 1e6 for t in waves["time"]]
        top.plot(time, [v * 1e3 for v in waves["v(vout)"]], color=COLOURS[corner_of(run)], linewidth=0.5,
                 label=corner_of(run))
        bottom.plot(time, waves["v(lock)"], color=COLOURS[corner_of(run)], linewidth=0.7)
    top.set_ylabel("VOUT (mV)")
    top.set_ylim(780, 820)
    top.set_title(f"ripple condition: VIN 1.1 V with 50 mV p-p at 1 MHz, 2 mA, burst mode on\n({label})", fontsize=8)
    top.grid(True, linewidth=0.3)
    top.legend(fontsize=7)
    bottom.set_ylabel("LOCK (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, linewidth=0.3)
    save(figure, out / "ds_ripple.png")


MEAN = re.compile(r"^vout_mean_v\s*=\s*([-+0-9.eE]+)\s*$", re.M)
WHERE = re.compile(r"^(\w+)_iload_([0-9.e-]+)_vdd_([0-9.]+)")


def regulation(spec, out, label):
    folder = spec / "regulation"
    if not folder.is_dir():
        raise SystemExit(f"plot_datasheet: no folder {folder}")
    points, missing = [], 0
    for run in sorted(folder.iterdir()):
        where = WHERE.match(run.name)
        log = run / "post.log"
        if not where or not log.is_file():
            raise SystemExit(f"plot_datasheet: unexpected run folder {run}")
        found = MEAN.search(log.read_text())
        if not found:
            missing += 1
            continue
        points.append((where.group(1), float(where.group(2)), float(where.group(3)), float(found.group(1))))
    if not points:
        raise SystemExit("plot_datasheet: no regulation run printed a mean")
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for vin, marker in ((1.0, "o"), (1.32, "s")):
            chosen = [(load, mean) for c, load, v, mean in points if c == corner and v == vin]
            if chosen:
                axis.plot([load * 1e3 for load, _ in chosen], [mean * 1e3 for _, mean in chosen], marker,
                          color=COLOURS[corner], markersize=4, fillstyle="none", label=f"{corner}, VIN {vin} V")
    axis.axhspan(775, 825, color="0.92", zorder=0)
    axis.set_xscale("log")
    axis.set_xlabel("load (mA)")
    axis.set_ylabel("mean VOUT (mV)")
    axis.set_title(f"mean VOUT, 3 mismatch samples each; {missing} of {missing + len(points)} runs printed none\n"
                   f"({label})", fontsize=8)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, ncol=3)
    save(figure, out / "ds_regulation.png")


def main(argv):
    if len(argv) != 3:
        print("usage: plot_datasheet.py SPEC_DIR OUT_DIR LABEL", file=sys.stderr)
        return 2
    spec, out, label = Path(argv[0]), Path(argv[1]), argv[2]
    out.mkdir(parents=True, exist_ok=True)
    startup(spec, out, label)
    loadstep(spec, out, label)
    ripple(spec, out, label)
    regulation(spec, out, label)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
