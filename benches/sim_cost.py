#!/usr/bin/env python3
# Simulation cost from ngspice's own accounting

import re
import sys
from pathlib import Path

CLOCKS_PER_US = 100
FIELDS = {
    "simulated_us": "simulated_us",
    "analysis_s": "Transient analysis time",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Transient iterations",
}


def read_log(path):
    """The figures of one ngspice log that ran `rusage everything`."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no ngspice log {path}")
    text = path.read_text(errors="replace")
    found = {}
    for key, label in FIELDS.items():
        values = re.findall(rf"^\s*{re.escape(label)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise ValueError(f"{path}: expected one '{label} = ...' line, found {len(values)}")
        try:
            found[key] = float(values[0])
        except ValueError:
            raise ValueError(f"{path}: '{label}' is not a number: {values[0]}") from None
    if found["simulated_us"] <= 0 or found["accepted"] <= 0:
        raise ValueError(f"{path}: nothing was simulated")
    return found


def cost(found):
    return {
        "cpu_s_per_us": found["analysis_s"] / found["simulated_us"],
        "timepoints_per_clock": found["accepted"] / (found["simulated_us"] * CLOCKS_PER_US),
        "rejected_share": found["rejected"] / (found["accepted"] + found["rejected"]),
        "iterations_per_timepoint": found["iterations"] / (found["accepted"] + found["rejected"]),
    }


def main(argv):
    if len(argv) != 1:
        print("usage: sim_cost.py RUN_LOG", file=sys.stderr)
        return 2
    try:
        figures = cost(read_log(argv[0]))
    except ValueError as error:
        print(f"sim_cost: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
