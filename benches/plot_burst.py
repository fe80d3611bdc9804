#!/usr/bin/env python3
# Plot of VOUT with burst mode on and off from two runs of the ripple condition

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main(argv):
    if len(argv) != 4:
        print("usage: plot_burst.py WAVES_ON WAVES_OFF PNG TITLE", file=sys.stderr)
        return 2
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 3.8), height_ratios=[3, 1])

    # Draw both runs' VOUT, and LOCK of the burst-mode run
    for path, label, colour in ((argv[0], "burst mode on", "tab:blue"), (argv[1], "BURST_EN = 0", "tab:gray")):
        waves = measure.read_waves(path)
        time = [t * 1e6 for t in waves["time"]]
        top.plot(time, [v * 1e3 for v in waves["v(vout)"]], linewidth=0.6, color=colour, label=label)
        if label == "burst mode on":
            bottom.plot(time, waves["v(lock)"], linewidth=0.8, color="tab:red")
    top.set_ylabel("VOUT (mV)")
    top.set_ylim(785, 815)
    top.grid(True, linewidth=0.3)
    top.legend(fontsize=7)
    top.set_title(argv[3], fontsize=8)
    bottom.set_ylabel("LOCK")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(argv[2], dpi=80)
    print(f"wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
