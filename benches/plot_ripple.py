#!/usr/bin/env python3
# Plot of VOUT and LOCK from a ripple run

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main(argv):
    # A second run (WAVES2 with its label and the first one's) is drawn over the first
    if len(argv) not in (3, 6):
        print("usage: plot_ripple.py WAVES PNG TITLE [WAVES2 LABEL LABEL2]", file=sys.stderr)
        return 2
    waves = measure.read_waves(argv[0])
    time = [t * 1e6 for t in waves["time"]]
    vout = [v * 1e3 for v in waves["v(vout)"]]
    lock = waves["v(lock)"]

    # Draw VOUT above LOCK on one time axis
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 3.6), height_ratios=[3, 1])
    top.plot(time, vout, linewidth=0.6, label=argv[4] if len(argv) == 6 else None)
    if len(argv) == 6:
        other = measure.read_waves(argv[3])
        other_time = [t * 1e6 for t in other["time"]]
        top.plot(other_time, [v * 1e3 for v in other["v(vout)"]], linewidth=0.6, label=argv[5])
        bottom.plot(other_time, other["v(lock)"], linewidth=0.8, color="tab:orange")
        top.legend(fontsize=7, loc="lower right")
    top.set_ylabel("VOUT (mV)")
    top.set_ylim(780, 820)
    top.grid(True, linewidth=0.3)
    top.set_title(argv[2], fontsize=9)
    bottom.plot(time, lock, linewidth=0.8, color="tab:red")
    bottom.set_ylabel("LOCK (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(argv[1], dpi=100)
    print(f"wrote {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
