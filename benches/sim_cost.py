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


def table(logs):
    """Simulated us, CPU-s and CPU-s per us of each deck at each corner, summed over its runs.

    Each log lies in BENCH/CASE/run.log, and CASE begins with the corner's name and '_'
    (signoff's folders: spec/regulation/tt_iload_0.0002_vdd_1.32_sample_1/run.log)."""
    if not logs:
        raise ValueError("no run logs")
    rows = {}
    for log in logs:
        log = Path(log)
        bench = log.parent.parent.name
        corner = log.parent.name.split("_")[0]
        if not bench or not corner:
            raise ValueError(f"{log}: not in a BENCH/CASE folder")
        found = read_log(log)
        row = rows.setdefault((bench, corner), {"runs": 0, "simulated_us": 0.0, "analysis_s": 0.0})
        row["runs"] += 1
        row["simulated_us"] += found["simulated_us"]
        row["analysis_s"] += found["analysis_s"]
    lines = ["| deck | corner | runs | simulated us | CPU-s | CPU-s per us |", "|---|---|---|---|---|---|"]
    total_us = total_s = 0.0
    for (bench, corner), row in sorted(rows.items()):
        total_us += row["simulated_us"]
        total_s += row["analysis_s"]
        lines.append(f"| {bench} | {corner} | {row['runs']} | {row['simulated_us']:.2f} | "
                     f"{row['analysis_s']:.0f} | {row['analysis_s'] / row['simulated_us']:.0f} |")
    lines.append(f"| all | | {sum(r['runs'] for r in rows.values())} | {total_us:.2f} | {total_s:.0f} | "
                 f"{total_s / total_us:.0f} |")
    return lines


def main(argv):
    if argv and argv[0] == "--table":
        try:
            lines = table(argv[1:])
        except ValueError as error:
            print(f"sim_cost: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 0
    if len(argv) != 1:
        print("usage: sim_cost.py RUN_LOG | sim_cost.py --table RUN_LOG...", file=sys.stderr)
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
