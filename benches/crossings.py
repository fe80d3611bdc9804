#!/usr/bin/env python3
"""Table of the block benches at the crossings (make crossings).

Reads the runs that `signoff sim` left under build/crossings/CROSSING/*/spec/
BENCH/RUN/ (one run of each bench at each crossing), takes the condition that
each deck ran at from its run.sp, the figures from the deck's own
"name = value" lines in its run.log, and the limits from the [[spec]] rows of
the configuration and its includes, and prints a markdown table.

A missing crossing, bench, run, run.sp or run.log, a second run where one is
expected, a condition line that cannot be read, or a figure line that is no
number in a run without ngspice errors stops the table (exit 1). A figure that
a run did not print because ngspice reported an error there is shown as
"no figure" with that error, and is a miss wherever a row judges it.
"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

# Figures shown for each bench, in order; a row on a figure adds its limit.
FIGURES = {
    "cmp": ["offset_mv", "resolve_below_ns", "resolve_above_ns", "resolve_ns",
            "ready_margin_ns", "tap_kick_mv", "icmp_ua", "offset_lo_mv"],
    "array": ["i_fine_ma", "i_coarse_ma", "r_all_ohm", "ton_ns", "toff_ns",
              "i_leak_ua", "crowbar_132_108_ua", "crowbar_095_132_ua"],
    "ladder": ["window_mv", "iref_ua", "settle_us"],
    "por": ["release_v", "hyst_mv", "delay_ns", "ipor_ua", "vdig_gate_ok",
            "vdig_release_v"],
    "level_up": ["delay_ns", "istatic_ua", "out_vin_absent_v"],
    "cmp_probe": ["pre_gain", "pair_vds_mv", "load_drop_v", "pre_offset_mv",
                  "below_up_to_mv", "above_from_mv", "both_low_levels",
                  "lo_pre_gain", "lo_pair_vds_mv", "lo_pre_offset_mv",
                  "lo_below_up_to_mv", "lo_above_from_mv", "lo_both_low_levels"],
}

# What a section's figures are, where the bench's name does not say it
NOTES = {
    "cmp": "offset_mv is VOUT at HI's first rise on the bench's ramp less the tap; "
           "resolve_*_ns run from CLK's fall to HI's first crossing of VIN/2 after it, and "
           "tap_kick_mv is the tap's move at that crossing (benches/cmp.sp).",
    "array": "The crow-bar figures are at fixed supplies (VIN 1.32 V with 1.08 V on SW, and "
             "VIN 0.95 V with 1.32 V), at the crossing's process, temperature and passives.",
    "cmp_probe": "pre_gain, pair_vds_mv (the input pair's drain to common source), load_drop_v "
                 "and pre_offset_mv: the upper preamplifier at the tap, clock stopped. "
                 "below_up_to_mv and above_from_mv: the highest VOUT step about the tap read "
                 "'below' and the lowest read 'above', over -10 to +15 mV, three clocks each "
                 "(-100 or 100: no step read so). both_low_levels: steps in which OUTP and OUTN "
                 "were below VIN/2 together, which sets HI and its complement high at once. "
                 "The lo_* figures are the same for the lower half against VREF_L, where LO "
                 "high reads 'below'.",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RUN_AT = re.compile(r"^\* run at (\w+), (" + NUMBER + r") V, (" + NUMBER + r") C(.*)$")
VDIG = re.compile(r"^\.param vdig=(" + NUMBER + r")\s*$")
ERROR = re.compile(r"^\s*(error\b.*|.*\bfailed\b.*|.*\bno such vector\b.*)$", re.IGNORECASE)


def read_rows(config, root="."):
    """[[spec]] rows of a configuration and the files it includes, by figure.
    Included paths are relative to the project's root, as signoff reads them."""
    rows = {}
    seen = set()

    def visit(path):
        path = Path(path)
        if path.resolve() in seen:
            return
        seen.add(path.resolve())
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as err:
            raise ValueError(f"{path}: cannot read the configuration: {err}") from err
        includes = data.get("include", [])
        for inc in [includes] if isinstance(includes, str) else includes:
            visit(root / inc)
        for row in data.get("spec", []):
            if row.get("stretch") or ("min" not in row and "max" not in row):
                continue
            rows.setdefault(row["figure"], []).append(row)

    root = Path(root)
    visit(config)
    return rows


def read_condition(run_sp):
    """Process, VIN, temperature, passives and VDIG that a deck ran at."""
    try:
        lines = Path(run_sp).read_text().splitlines()
    except OSError as err:
        raise ValueError(f"{run_sp}: missing: {err}") from err
    match = RUN_AT.match(lines[0]) if lines else None
    if not match:
        raise ValueError(f"{run_sp}: no '* run at' line first")
    passives = match.group(4).strip(", ")
    vdig = None
    for line in lines:
        found = VDIG.match(line)
        if found:
            vdig = float(found.group(1))
    if vdig is None:
        raise ValueError(f"{run_sp}: no .param vdig line")
    return {"process": match.group(1), "vin": float(match.group(2)),
            "temp": float(match.group(3)), "passives": passives or "typical",
            "vdig": vdig}


def read_figures(run_log, names):
    """The deck's figures: the last "name = value" line of each name.

    Returns (figures, errors): a figure is a float, or None where the run
    printed none or no number and ngspice reported an error in that run.
    """
    try:
        lines = Path(run_log).read_text(errors="replace").splitlines()
    except OSError as err:
        raise ValueError(f"{run_log}: missing: {err}") from err
    errors = [line.strip() for line in lines if ERROR.match(line)]
    figures = {}
    for name in names:
        pattern = re.compile(r"^\s*" + re.escape(name) + r"\s*=\s*(.*?)\s*$")
        text = None
        for line in lines:
            found = pattern.match(line)
            if found:
                text = found.group(1)
        value = None
        if text is not None and re.fullmatch(NUMBER, text):
            value = float(text)
            if not math.isfinite(value):
                value = None
        if value is None and not errors:
            what = "no line" if text is None else f"'{text}'"
            raise ValueError(f"{run_log}: figure {name}: {what}, and no ngspice error in the run")
        figures[name] = value
    return figures, errors


def find_run(crossing, bench):
    """The one run of a bench under a crossing's folder."""
    runs = sorted(Path(crossing).glob(f"*/spec/{bench}/*/run.sp"))
    if not runs:
        raise ValueError(f"{crossing}: no run of bench {bench}")
    if len(runs) > 1:
        raise ValueError(f"{crossing}: {len(runs)} runs of bench {bench}, one expected")
    return runs[0].parent


def judge(value, row):
    """True where a row's limit is met. A row with a statistic (a sigma over
    samples) is applied to the size of the one value without mismatch."""
    if value is None:
        return False
    if "statistic" in row:
        value = abs(value)
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    text = " and ".join(parts)
    if "statistic" in row:
        text = f"\\|x\\| {text} (its {row['statistic']} row, applied without mismatch)"
    where = row.get("corners")
    stated = f", stated at {', '.join(where)}" if where else ""
    return f"{row['name']}: {text}{stated}"


def fmt(value):
    if value is None:
        return "no figure"
    if value == 0:
        return "0"
    if abs(value) >= 100:
        return f"{value:.1f}"
    return f"{value:.3g}"


def collect(crossings, benches, rows):
    """Conditions, figures and misses of every bench at every crossing."""
    conditions = {}
    figures = {}
    errors = {}
    for crossing in crossings:
        key = Path(crossing).name
        seen = None
        for bench in benches:
            if bench not in FIGURES:
                raise ValueError(f"no figure list for bench {bench}")
            run = find_run(crossing, bench)
            condition = read_condition(run / "run.sp")
            # the ladder ignores VDIG; the other benches must agree on it
            if seen is not None:
                for name in ("process", "vin", "temp", "passives"):
                    if condition[name] != seen[name]:
                        raise ValueError(f"{crossing}: bench {bench} ran at {name} "
                                         f"{condition[name]}, the others at {seen[name]}")
            seen = seen or condition
            if bench != "ladder":
                conditions.setdefault(key, condition)
                if conditions[key]["vdig"] != condition["vdig"]:
                    raise ValueError(f"{crossing}: bench {bench} ran at VDIG {condition['vdig']}")
            figures[key, bench], errors[key, bench] = read_figures(run / "run.log", FIGURES[bench])
        conditions.setdefault(key, seen)
    misses = []
    for (key, bench), values in figures.items():
        for name, value in values.items():
            for row in rows.get(f"{bench}.{name}", []):
                if not judge(value, row):
                    misses.append((key, bench, name, value, row))
    return conditions, figures, errors, misses


def table(crossings, benches, rows, commit, command, date):
    conditions, figures, errors, misses = collect(crossings, benches, rows)
    keys = [Path(c).name for c in crossings]
    missed = {(key, bench, name) for key, bench, name, _, _ in misses}
    out = [
        "# Block benches at the crossings",
        "",
        f"Generated by `benches/crossings.py` from the runs of `{command}` at commit {commit} "
        f"on {date} (UTC); do not edit by hand. Each block's bench ran once at each crossing "
        "with `signoff sim` and `--samples 0`, without mismatch. The figures are schematic "
        "(no extracted layout). A figure in bold misses the limit of its row in "
        "signoff/tinrail.toml or the locked limits; figures without a row are printed for "
        "the record and judged by nothing here.",
        "",
        "| crossing | process | VIN (V) | VDIG (V) | temp (C) | passives |",
        "|---|---|---|---|---|---|",
    ]
    for key in keys:
        c = conditions[key]
        out.append(f"| {key} | {c['process']} | {c['vin']:g} | {c['vdig']:g} | "
                   f"{c['temp']:g} | {c['passives']} |")
    out.append("")
    out.append("The ladder has no VDIG; it ran at the same process, VIN, temperature and passives.")
    for bench in benches:
        out += ["", f"## {bench}", "",
                "| figure | limit | " + " | ".join(keys) + " |",
                "|---|---|" + "---|" * len(keys)]
        if bench in NOTES:
            out[-2:-2] = [NOTES[bench], ""]
        for name in FIGURES[bench]:
            limit = "; ".join(limit_text(r) for r in rows.get(f"{bench}.{name}", [])) or "no row"
            cells = []
            for key in keys:
                text = fmt(figures[key, bench][name])
                cells.append(f"**{text}**" if (key, bench, name) in missed else text)
            out.append(f"| {name} | {limit} | " + " | ".join(cells) + " |")
        for key in keys:
            if errors[key, bench] and None in figures[key, bench].values():
                out.append("")
                out.append(f"ngspice at {key}: " + "; ".join(f"`{e}`" for e in errors[key, bench][:3]))
    out += ["", "## Misses", ""]
    if misses:
        out += ["| crossing | figure | value | limit |", "|---|---|---|---|"]
        for key, bench, name, value, row in sorted(
                misses, key=lambda m: (keys.index(m[0]), benches.index(m[1]), m[2], m[4]["name"])):
            out.append(f"| {key} | {bench}.{name} | {fmt(value)} | {limit_text(row)} |")
    else:
        out.append("None.")
    return out, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", required=True)
    parser.add_argument("--root", default=".", help="the project's root, for the includes")
    parser.add_argument("--benches", required=True, help="bench names, space-separated")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--date", required=True)
    parser.add_argument("crossings", nargs="+", help="one folder per crossing")
    args = parser.parse_args(argv)
    for name in ("commit", "command", "date"):
        if not getattr(args, name).strip():
            print(f"crossings: empty --{name}", file=sys.stderr)
            return 1
    try:
        rows = read_rows(args.config, args.root)
        lines, misses = table(args.crossings, args.benches.split(), rows,
                              args.commit, args.command, args.date)
    except ValueError as err:
        print(f"crossings: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for key, bench, name, value, row in misses:
        print(f"crossings: miss at {key}: {bench}.{name} = {fmt(value)} against {limit_text(row)}",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
