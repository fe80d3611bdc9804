#!/usr/bin/env python3
"""Figures of the controller's stock OpenROAD flow, read from the flow's own reports.

    python3 benches/flow.py WORK         WORK is the flow's WORK_HOME (flow/run.sh)

prints
    route_violations      the detailed router's violations on the routed design (5_route_drc.rpt),
                          which must agree with its log's last count (5_2_route.log)
    setup_slack_slow_ns   worst setup slack at the slow corner, and likewise hold and fast:
    ...                   the least of the paths in 6_corners.rpt (flow/corner_report.tcl,
                          written in the flow's final report on the extracted routed design)
    cell_count, area_um2  standard cells and their area on the final design (6_report.json)

A missing report, a missing section or an unparsed line exits non-zero with no figure.
"""

import json
import re
import sys
from pathlib import Path

DESIGN = "ihp-sg13g2/tinrail_ctrl/base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_corners(text):
    """Worst slack in ns for each (check, corner) from 6_corners.rpt lines 'CHECK CORNER SLACK ENDPOINT'."""
    worst = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = re.fullmatch(rf"(setup|hold) (\S+) ({NUMBER}) (\S+)", line)
        if not match:
            raise ValueError(f"6_corners.rpt line {number} not understood: {line!r}")
        check, corner, slack = match.group(1), match.group(2), float(match.group(3))
        if corner not in CORNERS:
            raise ValueError(f"6_corners.rpt line {number}: unknown corner {corner!r}")
        key = (check, corner)
        worst[key] = min(worst.get(key, slack), slack)
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (check, corner) not in worst]
    if missing:
        raise ValueError("6_corners.rpt has no " + ", no ".join(missing))
    return worst


def read_drc(report, log):
    """Violations in the detailed router's report, checked against the last count in its log."""
    in_report = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise ValueError("5_2_route.log has no 'Number of violations' line")
    if int(counts[-1]) != in_report:
        raise ValueError(f"5_route_drc.rpt lists {in_report} violations, 5_2_route.log's last count is {counts[-1]}")
    return in_report


def read_design(metrics):
    """Standard-cell count and area of the final design from the final report's metrics."""
    data = json.loads(metrics)
    figures = {}
    for name, key in (("cell_count", "finish__design__instance__count__stdcell"),
                      ("area_um2", "finish__design__instance__area__stdcell")):
        if key not in data:
            raise ValueError(f"6_report.json has no {key}")
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise ValueError(f"6_report.json: {key} = {value!r} is not a positive number")
        figures[name] = value
    return figures


def read_text(path):
    if not path.is_file():
        raise ValueError(f"no report {path}")
    return path.read_text()


def figures(work):
    work = Path(work)
    reports, logs = work / "reports" / DESIGN, work / "logs" / DESIGN
    out = {"route_violations": read_drc(read_text(reports / "5_route_drc.rpt"), read_text(logs / "5_2_route.log"))}
    worst = read_corners(read_text(reports / "6_corners.rpt"))
    for corner in CORNERS:
        for check in CHECKS:
            out[f"{check}_slack_{corner}_ns"] = worst[(check, corner)]
    out.update(read_design(read_text(logs / "6_report.json")))
    return out


def main(argv):
    if len(argv) != 1:
        print("usage: benches/flow.py WORK", file=sys.stderr)
        return 2
    try:
        result = figures(argv[0])
    except (ValueError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
