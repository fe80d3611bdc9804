#!/usr/bin/env python3
# The model bench: block runs at the corner, the model's parameters from them, the model
# and the transistors at the ripple condition, and the figures of rows model_ripple and
# model_toggles.
#
#   model_bench.py params    block runs and the parameter file only (bench model_params)
#   model_bench.py model     all of it (bench model)
#
# Both run under signoff as command benches: $SIGNOFF_HEADER and $SIGNOFF_NETLIST give
# the corner's models and the listed blocks, the decks' other subcircuits (sw_array,
# window_cmp, tinrail) are read from circuits/, and each run works in $SIGNOFF_DIR.

import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import sim_cost  # noqa: E402

# Blocks that the bench lists in `cell`: their subcircuits come from $SIGNOFF_NETLIST
CELLS = ("sw_unit", "cmp_bias", "cmp_strongarm", "sr_latch", "ref_ladder", "por")
RTL = ["rtl/ctrl_pkg.sv", "rtl/ctrl_loop.sv", "rtl/ctrl_burst.sv", "rtl/tinrail_ctrl.sv"]
MODEL = ["model/tinrail_model.sv", "model/model_tb.sv"]
FINE_W, COARSE_W = 0.7, 5.6
VREF = 1.2
T_POR_NS = 14.0      # RST_N's release in the ripple deck: 7-21 ns over corners and VIN
MAX_JOBS = int(os.environ.get("MODEL_BENCH_JOBS", "2"))   # ngspice runs at a time
FIT_SPAN = 0.1       # the unit law is fitted within VIN +-0.1 V of the corner's VIN,
FIT_VOUT = (0.65, 0.95)   # VOUT 0.65-0.95 V about the regulated 0.8 V,
FIT_VSD = 0.05            # and VSD from 0.05 V
FIT_WORST = 0.10     # largest relative error of the fit that the bench accepts


class BenchError(Exception):
    pass


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s|$)")


def figures(text, names, source):
    """The value printed as "name = number" (an echo or a .meas line) for each name; the
    last one printed counts. A name not printed, or printed as no finite number, fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: no figure {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise BenchError(f"{source}: {name} is not finite")
    return found


def read_iv(path):
    """Points (VIN, VSD, current) of a wrdata file of model/unit_iv.sp's DC sweep."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no I-V table {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or len(lines[0].split()) != 4:
        raise BenchError(f"{path}: not a table of sweep, VIN, VOUT and current")
    points = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise BenchError(f"{path}:{number}: {len(words)} values for 4")
        try:
            _, v_in, v_out, amps = (float(word) for word in words)
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        points.append((v_in, v_in - v_out, abs(amps)))
    if len(points) < 10:
        raise BenchError(f"{path}: {len(points)} points")
    return points


def fit_unit(points, vdd):
    """K, VT and THETA of i = K (VIN - VT - VSD/2) VSD / (1 + THETA (VIN - VT)), fitted
    within VIN vdd +-0.1 V, VOUT 0.65-0.95 V and VSD from 0.05 V by least relative squares
    (a grid over VT and THETA, K in closed form), and the worst relative error there."""
    use = fit_points(points, vdd)
    if len(use) < 10:
        raise BenchError(f"{len(use)} I-V points within the fit's span around VIN {vdd} V")
    best = None
    for a in range(0, 601, 2):
        vt = 0.2 + a * 0.001
        if vdd - FIT_SPAN - vt <= 0.1:
            break
        for b in range(0, 101):
            theta = b * 0.02
            shapes = [((v - vt) - s / 2) * s / (1 + theta * (v - vt)) / i for v, s, i in use]
            k = sum(shapes) / sum(x * x for x in shapes)
            error = sum((k * x - 1) ** 2 for x in shapes)
            if best is None or error < best[0]:
                best = (error, k, vt, theta)
    _, k, vt, theta = best
    worst = max(abs(k * ((v - vt) - s / 2) * s / (1 + theta * (v - vt)) / i - 1) for v, s, i in use)
    return {"k": k, "vt": vt, "theta": theta, "worst": worst}


def fit_points(points, vdd):
    return [(v, s, i) for v, s, i in points
            if abs(v - vdd) <= FIT_SPAN + 1e-9 and FIT_VOUT[0] - 1e-9 <= v - s <= FIT_VOUT[1] + 1e-9
            and s >= FIT_VSD - 1e-9]


def unit_current(law, v_in, v_sd):
    vov = v_in - law["vt"]
    return law["k"] * (vov - v_sd / 2) * v_sd / (1 + law["theta"] * vov)


def params_file(p, corner, source):
    """The model's include file: one localparam a line, each with its source."""
    lines = [
        f"// tinrail model parameters at corner {corner}",
        f"// Generated by model/model_bench.py from {source}; do not edit",
        f"localparam real K_FINE   = {p['k_fine']:.6e};   // A/V^2, fine unit's law (unit I-V run)",
        f"localparam real K_COARSE = {p['k_coarse']:.6e};   // A/V^2, coarse unit's law (unit I-V run)",
        f"localparam real VT       = {p['vt']:.4f};   // V, fitted on the coarse unit, both units",
        f"localparam real THETA    = {p['theta']:.3f};   // 1/V, fitted on the coarse unit, both units",
        f"localparam real T_ON     = {p['t_on']:.4f};   // ns, array bench ton_ns",
        f"localparam real T_OFF    = {p['t_off']:.4f};   // ns, array bench toff_ns",
        f"localparam real T_RES    = {p['t_res']:.4f};   // ns, cmp bench resolve_ns",
        f"localparam real OFFSET   = {p['offset']:.6e};   // V, cmp bench offset_mv, no mismatch",
        f"localparam real K_H      = {p['k_h']:.7f};   // VREF_H / VREF, ladder bench",
        f"localparam real K_L      = {p['k_l']:.7f};   // VREF_L / VREF, ladder bench",
        f"localparam real T_POR    = {p['t_por']:.1f};   // ns, RST_N's release (fixed, within the deck's 7-21 ns)",
    ]
    return "\n".join(lines) + "\n"


# ---- Decks through the corner's header and netlist ----

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)


def inline(path, seen):
    """The lines of a SPICE file with its .include lines replaced by the files they name,
    except the listed blocks' own files, which $SIGNOFF_NETLIST holds."""
    out = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            out.append(line.replace("$ROOT", str(ROOT)))
            continue
        target = (Path(path).parent / match.group(1).strip("'\"")).resolve()
        if target.parent == (ROOT / "circuits").resolve() and target.stem in CELLS:
            continue
        if target in seen:
            continue
        if not target.is_file():
            raise BenchError(f"{path}: included file {target} is missing")
        seen.add(target)
        out += inline(target, seen)
    return out


def build_deck(source, header, netlist, params):
    """A deck from a bench deck: its title, the corner's header and netlist, its body with
    the includes inlined, and the corner's and row's parameters after the deck's own."""
    body = inline(ROOT / source, set())
    title, body = body[0], body[1:]
    params_lines = [f".param {name}={value}" for name, value in params.items()]
    # the parameters go after the deck's own .param lines, before its first .control or .end
    at = next((index for index, line in enumerate(body) if re.match(r"^\s*\.(control|end)\b", line, re.I)), len(body))
    deck = [f"{title} (model bench, from {source})", f".include {header}", f".include {netlist}"]
    deck += body[:at] + params_lines + body[at:]
    return "\n".join(deck) + "\n"


def start_ngspice(folder, deck_text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text)
    log = open(folder / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return process, log


def run_decks(jobs, header, netlist, params, base, max_jobs):
    """Run (name, deck) pairs, at most max_jobs at a time; each must exit 0 and print its
    figures. Returns the figures of each and its log's text."""
    pending = list(jobs)
    running = []
    results = {}
    while pending or running:
        while pending and len(running) < max_jobs:
            name, deck, names = pending.pop(0)
            process, log = start_ngspice(base / name, build_deck(deck, header, netlist, params))
            running.append((name, names, process, log))
        time.sleep(0.5)
        for item in list(running):
            name, names, process, log = item
            if process.poll() is None:
                continue
            running.remove(item)
            log.close()
            text = (base / name / "run.log").read_text(errors="replace")
            if process.returncode != 0:
                raise BenchError(f"ngspice on {name} exited with {process.returncode} ({base / name / 'run.log'})")
            if re.search(r"timestep too small|simulation interrupted|run simulation\(s\) aborted", text, re.I):
                raise BenchError(f"ngspice on {name} stopped ({base / name / 'run.log'})")
            results[name] = (figures(text, names, f"{name} run") if names else {}, text)
            print(f"block run {name} done", flush=True)
    return results


ARRAY_FIGURES = ("i_fine_ma", "i_coarse_ma", "r_all_ohm", "ton_ns", "toff_ns")
CMP_FIGURES = ("offset_mv", "resolve_ns")
LADDER_FIGURES = ("vref_h_v", "vref_l_v")


def derive(results, base, vdd):
    """The model's parameters from the block runs, and checks of the fit against the array
    bench's own unit currents."""
    fine = fit_unit(read_iv(base / "unit_iv" / "unit_iv_fine.txt"), vdd)
    coarse = fit_unit(read_iv(base / "unit_iv" / "unit_iv_coarse.txt"), vdd)
    for name, law in (("fine", fine), ("coarse", coarse)):
        if law["worst"] > FIT_WORST:
            raise BenchError(f"the {name} unit's law is {law['worst'] * 100:.1f} % off its I-V points")
    # One VT and THETA for both units (same length and gate drive): the coarse unit's, with
    # the fine unit's K refitted to them
    vt, theta = coarse["vt"], coarse["theta"]
    fine_points = fit_points(read_iv(base / "unit_iv" / "unit_iv_fine.txt"), vdd)
    shapes = [((v - vt) - s / 2) * s / (1 + theta * (v - vt)) / i for v, s, i in fine_points]
    k_fine = sum(shapes) / sum(x * x for x in shapes)
    array = results["array"][0]
    cmp = results["cmp"][0]
    ladder = results["ladder"][0]
    p = {
        "k_fine": k_fine, "k_coarse": coarse["k"], "vt": vt, "theta": theta,
        "t_on": array["ton_ns"], "t_off": array["toff_ns"],
        "t_res": cmp["resolve_ns"], "offset": cmp["offset_mv"] * 1e-3,
        "k_h": ladder["vref_h_v"] / VREF, "k_l": ladder["vref_l_v"] / VREF,
        "t_por": T_POR_NS,
    }
    if not (0 < p["t_on"] < 5 and 0 < p["t_off"] < 5 and 0 < p["t_res"] < 5):
        raise BenchError(f"delays out of reach of the model's clock: T_ON {p['t_on']}, T_OFF {p['t_off']}, T_RES {p['t_res']} ns")
    # The array bench drives VSD 0.3 V through 1.1 ohm: its unit currents against the law's
    law = {"k": k_fine, "vt": vt, "theta": theta}
    i_fine = unit_current(law, vdd, 0.3 - 1.1 * array["i_fine_ma"] * 1e-3)
    law_c = {"k": coarse["k"], "vt": vt, "theta": theta}
    i_coarse = unit_current(law_c, vdd, 0.3 - 1.1 * array["i_coarse_ma"] * 1e-3)
    checks = {
        "fit_worst_fine_pct": fine["worst"] * 100,
        "fit_worst_coarse_pct": coarse["worst"] * 100,
        "law_fine_vs_array_pct": (i_fine / (array["i_fine_ma"] * 1e-3) - 1) * 100,
        "law_coarse_vs_array_pct": (i_coarse / (array["i_coarse_ma"] * 1e-3) - 1) * 100,
        "coarse_over_fine": p["k_coarse"] / p["k_fine"],
    }
    return p, checks


# ---- The model ----

def build_model(folder, params_dir):
    vvp = folder / "model.vvp"
    command = ["iverilog", "-g2012", "-I", str(params_dir), "-o", str(vvp)] + [str(ROOT / f) for f in RTL + MODEL]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed ({folder / 'iverilog.log'})")
    return vvp


def run_model(vvp, folder, name, plusargs):
    """One model run; returns its figures and the CPU seconds that it took."""
    waves = folder / f"{name}.waves.txt"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["vvp", "-n", str(vvp), f"+waves={waves}"] + plusargs, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"model run {name} exited with {result.returncode} ({folder / (name + '.log')})")
    found = figures(result.stdout, ("toggles_per_period", "model_done"), f"model run {name}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return found, waves, cpu


def ripple_figure(waves, source):
    """benches/measure.py's ripple figure: VOUT p-p from one period after LOCK to the end."""
    try:
        found, notes = measure.ripple(measure.read_waves(waves))
    except measure.MeasureError as error:
        raise BenchError(f"{source}: {error}") from None
    if "vout_pp_mv" not in found:
        raise BenchError(f"{source}: no ripple figure ({'; '.join(notes)})")
    return found


def toggle_ratio(on, off):
    if off <= 0:
        raise BenchError(f"no switch toggles with burst mode off ({off}), so no ratio")
    if on < 0:
        raise BenchError(f"negative toggle count {on}")
    return on / off


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: the model bench runs under signoff")
    return value


def main(argv):
    if len(argv) != 1 or argv[0] not in ("params", "model"):
        print("usage: model_bench.py params|model", file=sys.stderr)
        return 2
    mode = argv[0]
    try:
        header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
        base = Path(env("SIGNOFF_DIR"))
        corner = env("SIGNOFF_CORNER")
        vdd, vdig = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_VDIG"))
        params = {"vdd": vdd, "vdig": vdig}
        jobs = [
            ("array", "benches/array.sp", ARRAY_FIGURES),
            ("cmp", "benches/cmp.sp", CMP_FIGURES),
            ("ladder", "benches/ladder.sp", LADDER_FIGURES),
            ("unit_iv", "model/unit_iv.sp", ()),
        ]
        iload = float(env("SIGNOFF_ILOAD")) if mode == "model" else None
        return run_all(jobs, header, netlist, params, base, corner, vdd, iload, mode)
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1


def run_all(blocks, header, netlist, params, base, corner, vdd, iload, mode):
    """The transistors' ripple run (bench model) beside the block runs, one ngspice run of
    each at a time; then the parameters and the model runs while the transistors still
    run; the figures of the comparison once all have ended."""
    ripple_process = None
    if mode == "model":
        deck_params = dict(params, iload=iload, burst=1)
        ripple_process, ripple_log = start_ngspice(base / "ripple", build_deck("benches/ripple.sp", header, netlist, deck_params))
    results = run_decks(blocks, header, netlist, params, base, 1 if ripple_process else MAX_JOBS)
    # the unit I-V deck writes two tables
    for name in ("unit_iv_fine.txt", "unit_iv_coarse.txt"):
        if not (base / "unit_iv" / name).is_file():
            raise BenchError(f"the unit I-V run wrote no {name}")
    p, checks = derive(results, base, vdd)
    params_dir = base / "params"
    params_dir.mkdir(exist_ok=True)
    (params_dir / "tinrail_params.svh").write_text(
        params_file(p, corner, f"the array, cmp, ladder and unit I-V runs at {corner}, VIN {vdd} V"))
    for name, value in list(p.items()) + list(checks.items()):
        print(f"param_{name} = {value:.6g}" if name in p else f"{name} = {value:.6g}")
    if mode == "params":
        return 0

    vvp = build_model(base, params_dir)
    common = [f"+vin={vdd}", f"+iload={iload}", "+ripple_pp=0.05", "+ripple_hz=1e6", "+tstop_us=6.5", "+count_from_us=3.5"]
    on, waves_on, cpu_on = run_model(vvp, base, "model_burst_on", common + ["+burst=1"])
    off, waves_off, cpu_off = run_model(vvp, base, "model_burst_off", common + ["+burst=0"])
    model_ripple = ripple_figure(waves_on, "model, burst on")
    ratio = toggle_ratio(on["toggles_per_period"], off["toggles_per_period"])
    print(f"model_ripple_mv = {model_ripple['vout_pp_mv']:.6g}")
    print(f"model_lock_us = {model_ripple['lock_us']:.6g}")
    print(f"model_vout_err_mv = {model_ripple['vout_err_mv']:.6g}")
    print(f"toggles_on_per_period = {on['toggles_per_period']:.6g}")
    print(f"toggles_off_per_period = {off['toggles_per_period']:.6g}")
    print(f"toggle_ratio = {ratio:.6g}")
    print(f"model_cpu_s_per_us = {(cpu_on + cpu_off) / 13.0:.6g}", flush=True)

    ripple_process.wait()
    ripple_log.close()
    log = base / "ripple" / "run.log"
    text = log.read_text(errors="replace")
    if ripple_process.returncode != 0 or re.search(r"timestep too small|simulation interrupted", text, re.I):
        raise BenchError(f"the transistors' ripple run failed ({log})")
    transistor_ripple = ripple_figure(base / "ripple" / "waves.txt", "transistors")
    try:
        cost = sim_cost.cost(sim_cost.read_log(log))
    except ValueError as error:
        raise BenchError(str(error)) from None
    print(f"transistor_ripple_mv = {transistor_ripple['vout_pp_mv']:.6g}")
    print(f"transistor_lock_us = {transistor_ripple['lock_us']:.6g}")
    print(f"transistor_cpu_s_per_us = {cost['cpu_s_per_us']:.6g}")
    print(f"ripple_err_mv = {abs(model_ripple['vout_pp_mv'] - transistor_ripple['vout_pp_mv']):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
