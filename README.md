# tinrail

tinrail is a digital low-dropout regulator hard macro on IHP SG13G2. It sits
behind the buck converter of a power-management chip and turns its 0.95-1.32 V
output into a 0.8 V rail for 0.2-10 mA. Its main figure is the ripple it passes
while the buck runs in PFM mode: at most 12 mV p-p at the output from 50 mV p-p
at the input. The controller uses nonlinear switching control (NLSC): a
slew-rate detector, a burst mode that learns the input ripple, and a burst
segment of the switch array stepped at 2/3, 1 and 4/3 intervals (Lin et al.,
"A High Efficiency and Fast Transient Digital Low-Dropout Regulator With the
Burst Mode Corresponding to the Power-Saving Modes of DC-DC Switching
Converters", IEEE Transactions on Power Electronics, 2020, section II).

```
 VREF 1.2 V --> ref_ladder --> VREF_H 0.803 V --+   CLK 100 MHz (VDIG levels)
 (bandgap)      (rppd, cmim)   VREF_L 0.797 V --+         |
      |         soft start     POR tap --+      v         v
      +--------------------------------------> window_cmp (cmp_bias, 2 x cmp_strongarm
 VIN --+------------------------> por <--+      preamplified, + sr_latch)
       |               VDIG ---> (VIN vs VREF,  HI = VOUT > VREF_H, LO = VOUT < VREF_L
       |                          VDIG present)        |
       |                               | RST_N         v
       |                  tinrail_ctrl (SystemVerilog, d_cosim with Verilator, on VDIG)
       |                  loop law on the fine count, slew-rate detector, NLSC burst
       |                               | SW[127:0] (thermometer, 1 = on), LOCK
       v                               v
    sw_array: 48 fine (0.7 um) + 80 coarse (5.6 um) sw_unit (PMOS + one-inverter gate buffer) --> VOUT
                                                           4.7 nF + 50 mOhm, load 0.2-10 mA
```

## Results

From `signoff run signoff/tinrail.toml` in the clean-clone CI of commit 27803c3
(2026-12-24, empty HOME, 8 cores and nothing else running: 5256 s of wall time
and 38,606 CPU-s; the whole `.ci/run` 5482 s, exit 0, SIGNOFF OPEN with 28 of
37 spec items passed and every failure pending, faults 4 of 4 caught; sw_array
SIGNOFF PASS), on the schematic: every block is transistors with estimated wire
loads, the controller runs through d_cosim, and the top level simulates the
schematic array (the drawn one is signed off alone, below). This commit carries
the window comparator with 380-square preamplifier loads and a W/L 9 input pair,
and the POR's VDIG sense at VDIG 0.8 V. Corners: tt (1.1 V, 25 C, VDIG 1.2 V),
slow (ss, 0.95 V, -40 C, VDIG 1.08 V), fast (ff, 1.32 V, -40 C, VDIG 1.32 V);
each row's own VIN, load and temperature override the corner's. `signoff/pending`
holds what it does not meet.

| row | limit | figure (schematic, run above) | verdict |
|---|---|---|---|
| ripple after lock, 2 mA, 50 mV at 1 MHz | <= 12 mV | 7.28 (tt), 7.69 (slow), 7.37 mV (fast), LOCK at 2.36-2.40 us after a release with VOUT at 0.8 V, and held to the end | met |
| ripple stretch | <= 6 mV | 7.28-7.69 mV | missed (stretch) |
| mean VOUT error, ripple condition (function, function_tt) | <= 25 mV | 2.01-2.46 mV | met |
| dropout, VIN 0.95 V, 10 mA, slow | >= 0.78 V | 0.7870 V (-40 C), 0.7877 V (125 C) | met |
| undershoot, 1 to 5 mA | <= 80 mV | 34.9 (tt), 46.9 (slow), 35.1 mV (fast) | met |
| mean VOUT, 0.2-10 mA, VIN 1.0-1.32 V, 3 mismatch samples | 0.775-0.825 V | 24 of 36 runs 0.7861-0.8047 V; 12 give fewer than two whole limit cycles in the 1.6 us run (11 of them at 0.2 mA) | open |
| start-up settling | <= 2 us | 1.00 / 1.05 (tt), 1.27 / 1.66 (slow), 0.86 / 0.86 us (fast) at 0.2 / 10 mA | met |
| start-up overshoot | <= 40 mV | 0.36 / 0.11 (tt), 0.24 / 5.39 (slow), 2.90 / 0.72 mV (fast) | met |
| quiescent current, 0.2 mA, tt | <= 60 uA | 30.36 uA | met |
| comparator resolve, slow, 0.95 V | <= 5 ns | 2.21 ns | met |
| POR release, -40 and 125 C | 0.70-0.93 V | 0.860-0.883 V | met |
| comparators' VIN current (project) | <= 30 uA | 29.49 uA | met |
| comparator offset sigma, 30 seeds (project) | <= 1 mV | 0.84 mV | met |
| tap kick (project) | <= 1 mV | 0.31-0.91 mV | met |
| decision ready before the capture edge, slow (project) | >= 1 ns | 2.79 ns | met |
| resolve and ready at ss, 125 C, 0.95 V (project, a crossing kept as rows) | <= 5 ns, >= 1 ns | 2.96 ns, 2.04 ns | met |
| lower comparator's trip, VIN 0.95 and 1.0 V, every corner (project) | within +-2 mV | 0.16-0.54 mV | met |
| VDIG at the controller's release, VDIG returning over 10 us (project) | 0.66-1.0 V | 0.856-0.876 V | met |
| overshoot after the load step (project) | <= 40 mV | 11.5 (tt), 0.1 (slow), 8.0 mV (fast) | met |
| VOUT p-p from 1 us after the step (project) | <= 12 mV | 0.12 (tt), 0.94 (slow), 1.35 mV (fast) | met |
| VOUT p-p over whole limit cycles, the 36 runs of the mean (project) | <= 12 mV | 0.010-2.45 mV in the 24 runs with a figure | open |
| overshoot after the release at count 0, the same runs (project) | <= 40 mV | at most 26.5 mV, at fast, 10 mA, 1.32 V | met |
| VOUT with VDIG 1 us after VIN, 0.2 mA, slow and fast (project) | <= 0.84 V | 0.531 (slow), 0.791 V (fast) | met |
| RST_N released after VDIG is past half (project) | >= 0 us | 0.625 (slow), 0.395 us (fast) | met |

The level shifter `level_up` has its own rows (delay at slow with VIN 0.95 V
and VDIG 1.32 V, static current at the crossed supplies); it is not yet in the
top level. The real-number model and the controller's bench around it are in
Real-number model below, the reset test and the flow in Controller; the
rows that they do not meet stand in `signoff/pending`, which CI prints.

### What NLSC buys

On transistors, little. `make ripple-nlsc` (the ripple condition with
BURST_EN = 0 at tt, slow and fast; schematic, commit f6a11dd, 2026-12-24,
the top level of this commit) gave VOUT p-p of 7.63 (tt),
7.77 (slow) and 7.72 mV (fast), taken from 3.36 us to the end of the
6.5 us run, the span that the burst-mode figure takes once LOCK has risen at
about 2.4 us. With burst mode on, the CI run of commit fe53ae6 (the same top
level and controller) gave 7.41, 7.44 and 7.45 mV with LOCK held to the
end: 0.21 (tt), 0.33 (slow) and 0.27 mV (fast) less. On the controller bench's tabulated
plant the two are level: burst on against off 7.36/7.43 (ss), 7.40/7.26 (tt)
and 7.12/7.18 mV (ff) (`make ctrl-bench`, clean-clone CI of commit 8e11c85, RTL
on the plant, not transistors). The segment's size and phase do not converge
closely enough to keep VOUT off the thresholds; with the segment right, which
the plant showed once at tt, VOUT held within 2 mV for a period
(doc/failures.md), so the 6 mV stretch row is within the method's reach but
not yet met.

These burst-off figures come from the earlier comparator (440-square loads,
W/L 16 pair). On the comparator of commit 27803c3, `make ripple-nlsc`'s runs
(`signoff sim signoff/tinrail.toml ripple --at burst=0 -j 2`, commit b34efd0,
the same circuits, schematic, 2026-12-24) gave, over the span that each
corner's burst-mode figure takes (one period after its LOCK in the CI of
27803c3 to the end; benches/measure.py's peak_to_peak called on the waves by
hand), 7.63 (tt), 7.47 (slow) and 7.53 mV (fast); the bench's own figure over
the last two periods is 7.59, 7.47 and 7.50 mV. Burst mode, at 7.28, 7.69 and
7.37 mV, buys 0.35 mV at tt and 0.16 mV at fast and costs 0.21 mV at slow
(pending nlsc_gain).

| corner | burst mode on (CI of 27803c3) | BURST_EN = 0, same span | on less off |
|---|---|---|---|
| tt | 7.28 mV | 7.63 mV | -0.35 mV |
| slow | 7.69 mV | 7.47 mV | +0.21 mV |
| fast | 7.37 mV | 7.53 mV | -0.16 mV |

### Ripple with mismatch

`make ripple-mismatch`'s command with `-j 8` added (`signoff sim signoff/tinrail.toml
ripple --corner tt,fast --samples 5 --at vdd=1.1 --at iload=2e-3 -j 8`, commit b34efd0, schematic,
2026-12-24; about 2,100-2,200 CPU-s a run) gave, with 5 fixed mismatch seeds
beside the run without mismatch ("none", equal to CI's):

| corner | seed | ripple after lock |
|---|---|---|
| tt | none | 7.28 mV (LOCK 2.36 us, N = 8) |
| tt | 1 | 2.20 mV (LOCK 2.23 us, N = 5) |
| tt | 2 | 7.34 mV (LOCK 2.44 us, N = 8) |
| tt | 3 | LOCK fell again at 4.306 us, so there is no ripple figure |
| tt | 4 | 2.68 mV (LOCK 2.35 us, N = 6) |
| tt | 5 | 5.06 mV (LOCK 2.32 us, N = 6) |
| fast | none | 7.37 mV (LOCK 2.37 us, N = 5) |
| fast | 1 | 2.98 mV (LOCK 2.27 us, N = 4) |
| fast | 2 | 6.61 mV (LOCK 2.31 us, N = 5) |
| fast | 3 | 9.52 mV (LOCK 2.42 us, N = 5) |
| fast | 4 | 3.27 mV (LOCK 2.34 us, N = 4) |
| fast | 5 | 5.46 mV (LOCK 2.41 us, N = 5) |

Every locked figure is within the 12 mV row, but seed 3 at tt lost LOCK at
4.31 us, so that run has no ripple figure. The spread, 2.2 to 9.5 mV, shows
that the segment's cancellation depends on where the comparators' offsets put
the window: six of the ten seeded runs (three at tt, three at fast) are below
the 6 mV stretch row's figure, the runs without mismatch are not. Not traced further (pending ripple_mismatch).

## Real-number model

`model/tinrail_model.sv` is the macro on its board in real-number SystemVerilog,
run in Icarus Verilog 13 (`iverilog -g2012`, which takes the real ports and the
controller RTL as it is); the controller inside it is `tinrail_ctrl` itself.
Its ports are VIN (the buck's output, V), ILOAD (A), CLK, BURST_EN, VOUT (the
package pin, V) and LOCK. It reads as its equations:

| part | equation | parameters, from |
|---|---|---|
| switch unit | i = K (VIN - VT - VSD/2) VSD / (1 + THETA (VIN - VT)), fine and coarse | K_FINE, K_COARSE, VT, THETA: least squares over one unit's DC run (`model/unit_iv.sp`) within VIN +-0.1 V of the corner's and VOUT 0.65-0.95 V |
| gate buffers | a unit conducts T_ON after its line rises, stops T_OFF after it falls | `benches/array.sp` ton_ns, toff_ns |
| window comparator | HI = VOUT_port > VREF_H + OFFSET, LO = VOUT_port < VREF_L + OFFSET, decided on CLK's fall and seen T_RES later; cleared to "below" in reset | `benches/cmp.sp` offset_mv, resolve_ns; `benches/ladder.sp` vref_h_v, vref_l_v |
| board | VIN_core = VIN - 1.1 ohm i_array; VOUT_port = VOUT + 1 ohm i_array; C dvc/dt = i_array - ILOAD; VOUT = vc + ESR (i_array - ILOAD) | `benches/board_head.sp`, `board_tail.sp`: 0.1 + 1 ohm, 1 ohm strap, 4.7 nF, 50 mOhm |

The node steps by forward Euler every 0.5 ns, against a time constant of at
least 45 ns (4.7 nF on 9.5 ohm with every unit on at slow), so the step is
stable by a factor of 90; the straps' 1 pF (1 ps) are left out. Also left out:
VDIG, the comparators' VIN current (29 uA), unit leakage, the gate buffers'
charge, reverse conduction, the POR (RST_N rises at 14 ns, inside the decks'
7-21 ns) and the thresholds' soft start.

The bench `model` (`model/model_bench.py model`) runs
the array, cmp, ladder and unit DC decks at the corner through `$SIGNOFF_HEADER`
and `$SIGNOFF_NETLIST`, writes `tinrail_params.svh`, runs the model at the ripple
condition with burst mode on and off, runs `benches/ripple.sp` on transistors
beside them (two ngspice runs at a time), and prints ripple_err_mv, toggle_ratio
and both CPU-s per simulated us. It is defined in `benches/model.toml`, which
takes everything from `signoff/tinrail.toml` and adds the model's benches, and
`make model-bench` runs it at every corner outside CI: its transistor ripple run
at each corner (about 2,200 CPU-s) would take the whole sign-off run past CI's
120-minute stop, so rows model_ripple and model_toggles stand in
`signoff/pending` with the figures of that target. `model_params` runs the block
decks alone;
`make model-params` writes `model/params/{tt,slow,fast}/tinrail_params.svh`
with it (generated; their first lines say so).

Expected beside the equations (tt, VIN 1.1 V, 2 mA), against the model:

| figure | expected | model (`make sim`, tt parameters, commit 73443bb) |
|---|---|---|
| fine unit at VSD 0.3 V | 71 uA (tabulated plant) | 72 uA (law), 0.7 % off the array deck's own |
| coarse over fine | 7.85 | 7.85 |
| fine units for 2 mA | 28 | 27.8 (2 mA over the law's 72 uA) |
| VOUT ripple, uncorrected | 10.6 mV (0.4 mA p-p parabola on 4.7 nF) | held to 6.69 mV p-p by the loop |
| mean VOUT at the pin | (0.797 + 0.803)/2 - 2 mV strap = 0.798 V | 1.36 mV off 0.8 V (measure.py's vout_err_mv, last two periods) |
| LOCK | about 2.4 us (transistors 2.36-2.40 us) | 2.84 us |
| CPU per simulated us | about 1000 times less than the transistors' 327 s | 0.15 s (0.99 s user for 6.5 us) |

### Model against transistors

`signoff sim signoff/tinrail.toml model --corner tt -j 2` (commit 2e7540a,
2026-12-24, the row's VIN 1.1 V and 2 mA; the model with the first fit of the
unit law, VOUT 0.4-1.3 V, worst 5.2 % off its points; transistors: the schematic
top level, the controller through d_cosim):

| figure | model | transistors |
|---|---|---|
| VOUT p-p from one period after LOCK to the end (measure.py's ripple) | 6.774 mV | 7.412 mV |
| LOCK | 2.305 us | 2.356 us |
| ripple_err_mv (row model_ripple, at most 3 mV) | 0.638 mV, met | |
| switch toggles per ripple period, 3.5-6.5 us, burst on / off | 95.0 / 179.3 | |
| toggle_ratio (row model_toggles, stretch, at most 0.99) | 0.530, met | |
| CPU-s per simulated us | 0.202 (both model runs, Icarus) | 358.4 (ngspice's transient time, 2330 s for 6.5 us) |

![model against transistors](doc/model_vs_transistors_tt.png)

VOUT at the pin and LOCK of both runs of that bench (model orange, schematic
blue; `benches/plot_ripple.py` with the two waveform files). The two follow
each other for the first four ripple periods; from about 4.5 us the model's
segment holds VOUT nearer 0.8 V than the transistors' does.

With the fit of the committed parameters (VOUT 0.65-0.95 V, doc/failures.md)
the model gives 6.688 mV, LOCK at 2.835 us, and 125.7 / 177.3 toggles per
period, a ratio of 0.709 (`make sim` and the same model with BURST_EN = 0,
commit 73443bb): 0.724 mV from the transistors' 7.412 mV of the run above, a
difference taken by hand across the two runs, not printed by the bench. The
bench has not run at slow or fast, where its rows also stand (one transistor
run of about 36 CPU-min each).

At slow and fast, `make model-bench` (`signoff sim benches/model.toml model
--corner slow,fast`, commit aea4e30, 2026-12-24, the committed fit, schematic
transistors) gave at fast a model ripple of 6.631 mV against the transistors'
7.449 mV (ripple_err_mv 0.818 mV, met), LOCK at 2.33 and 2.40 us, toggle ratio
0.807, and 0.20 against 401 CPU-s per simulated us. At slow the model never
locked in the 6.5 us run, so there is no figure (`signoff/pending`,
model_ripple).

### The model over each condition

`make model-sweeps` (model, tt parameters of `model/params/tt`, commit 8dbb9e9,
2026-12-24): one condition moved at a time from the ripple condition (VIN 1.1 V,
2 mA, 50 mV p-p at 1 MHz, burst mode on); each run lasts 8 ripple periods after
2 us (at least 6.5 us), and p-p, mean and toggles are taken over its last three
whole periods, which differ from the ripple row's span.

| ripple (mV p-p) | VOUT p-p (mV) | mean VOUT - 0.8 V (mV) | toggles per period | LOCK (us) |
|---|---|---|---|---|
| 20 | 6.19 | -1.51 | 80.0 | never |
| 35 | 6.40 | -1.39 | 86.7 | 2.40 |
| 50 | 6.39 | -1.55 | 77.0 | 2.84 |
| 65 | 6.76 | -1.72 | 188.7 | never |
| 80 | 7.15 | -2.03 | 224.0 | never |

| BURST_EN | VOUT p-p (mV) | mean VOUT - 0.8 V (mV) | toggles per period | LOCK (us) |
|---|---|---|---|---|
| 1 | 6.39 | -1.55 | 77.0 | 2.84 |
| 0 | 6.68 | -1.87 | 178.0 | never |

| ripple frequency (MHz) | VOUT p-p (mV) | mean VOUT - 0.8 V (mV) | toggles per period | LOCK (us) |
|---|---|---|---|---|
| 0.3 | 6.64 | -1.62 | 221.7 | 5.79 |
| 0.5 | 6.49 | -1.34 | 171.0 | 3.51 |
| 1 | 6.39 | -1.55 | 77.0 | 2.84 |
| 2 | 6.23 | -1.92 | 36.0 | never |
| 3 | 3.77 | -0.90 | 16.7 | never |

| load (mA) | VOUT p-p (mV) | mean VOUT - 0.8 V (mV) | toggles per period | LOCK (us) |
|---|---|---|---|---|
| 0.2 | 2.01 | +1.18 | 50.0 | never |
| 0.5 | 6.43 | -0.76 | 50.0 | never |
| 1 | 6.52 | -0.63 | 94.0 | never |
| 2 | 6.39 | -1.55 | 77.0 | 2.84 |
| 5 | 7.30 | -4.73 | 313.3 | never |
| 10 | 16.79 | -9.98 | 235.3 | never |

| VIN centre (V) | VOUT p-p (mV) | mean VOUT - 0.8 V (mV) | toggles per period | LOCK (us) |
|---|---|---|---|---|
| 1 | 6.88 | -1.80 | 164.0 | never |
| 1.1 | 6.39 | -1.55 | 77.0 | 2.84 |
| 1.2 | 6.47 | -1.70 | 115.0 | 2.40 |
| 1.3 | 6.84 | -2.41 | 133.0 | never |

At 10 mA the pin's mean sits 10 mV low: the loop holds the sensed port in the
window and the 1 ohm strap drops 10 mV (pending `vout_sense`); VOUT also spans
16.8 mV there over the last three periods, more than the 12 mV that the ripple
row allows at 2 mA (no row states the ripple at 10 mA, and no transistor run
of it was made). LOCK comes and goes with small changes of the condition (35
and 50 mV lock, 20, 65 and 80 mV do not; 1.2 V locks and loses it), and with
the fit: LOCK at 2.84 us with these parameters, 2.31 us with the first fit
(doc/failures.md).

### The controller's bench around the model

`benches/logic_bench.sh` runs `tb/logic_tb.sv`, the checks of `tb/ctrl_tb.sv`
(one copy of them in `tb/ctrl_cases.svh`, which both benches include) with the model as the plant (tt parameters), in Icarus, and prints
`failures = N` (every failed check, listed or not) and their names; `make
logic-bench` fails on a failed check that `tests/cases/logic_known_misses.txt`
does not list. At commit 8dbb9e9 (2026-12-24): 53 passed, 12 failed, all 12
listed with their reasons (the resynchronisation and segment-phase checks that
miss on the tabulated plant too, the recoveries into 10 mA, the locked falls,
one slew-rate flag under the ripple, burst mode's ripple 6.71 against 6.68 mV
without, and the DC step check at 1.5 mA that saw no excursion). The start-up
cases do not run there: the model has no soft start of the thresholds.

## Controller

The comparators decide on CLK's falling edge and their latches hold the
decision. The controller computes its next state for each of the three
decisions (below, inside, above) during the clock, and the latched HI and LO
pick one at the rising edge, 5 ns after the decision, so the array moves about
5.5 ns after it. The count is a coarse count (80 units of 5.6 um) and a fine
count (48 units of 0.7 um, 7.85 of them to a coarse unit over corners).

| mode | what it does |
|---|---|
| loop law | on the fine count at every load: the first decision of an excursion steps it by a quarter unit (after an excursion of the other side, or a long stay inside) or a whole one, and adds a kick of 6 units while VOUT is outside; then a step every 3 clocks. When the fine count leaves 10-30, the coarse count moves by one and the fine count by 8 the other way. Quarter units ride on one more fine unit for that share of the clocks. |
| coarse run | after 5 same-side decisions (9 while locked): one coarse unit a clock, doubling after 4 clocks to two. It ends at the first decision of the other side or inside, and the count reloads at the array's mean level over the whole excursion, since VOUT is then back at the threshold it left; the last clock's unseen charge is given back over 4 clocks. |
| start | the latches clear to "below"; until VOUT first meets the ramping soft-start target, no coarse run and steps of 1 fine unit a clock doubling to 4; at that first crossing the count is halved, since VOUT meets the target with about twice its slope; then the loop law, runs included, within the 200-clock start window. |
| slew-rate detector | the loop law's count change in quarter units over 8 clocks, every clock counted; above K = 10 it flags a transient. Four quiet intervals start learning. |
| burst mode (NLSC) | turning points of the count, timed at the middle of their dwell, give the input ripple's half periods and swing; LOCK comes at the fourth turning point, and a segment of N fine units then ramps up over T_F and down over T_R with intervals weighted 2/3, 1 and 4/3, fast near VIN's minimum (the reference paper, section II-C). Once a ramp, the count, kick and segment together, summed over the ramp's halves, correct N and the ramp's timing, and trim the learned times. Burst mode ends on two flagged intervals in a row, a coarse run, HI with nothing on, BURST_EN low, or a segment corrected to nothing. |

The controller bench (`make ctrl-bench`) runs the RTL against a plant whose
unit currents are tabulated from the kit's models by `tb/gen_plant.py`
(`tests/cases/plant/`), at ss (-40 C), tt and ff (-40 C).

The reset test (`tb/reset_tb.sv`, Icarus, run by `benches/logic_reset.sh` and
the `logic` bench of `signoff/tinrail.toml`) starts the controller with every
input and register X, holds RST_N low for four clocks with HI, LO and BURST_EN
still X, releases it with known inputs, and counts the output bits (SW, LOCK,
SEG_N) that are X or Z at any falling edge over the 16 clocks after the
release. On the RTL it prints `unknown_after_reset = 0` (`signoff sim
signoff/tinrail.toml logic`, 2026-12-24, logic simulation); with
`tests/faults/ctrl_reset_missing.patch` (burst_q left out of the reset) it
prints 7, LOCK and the six bits of SEG_N.

## Controller flow

`flow/run.sh` (`make flow` runs it through the flow bench) takes the four RTL
files through the kit's stock OpenROAD-flow-scripts (`$FLOW_HOME`,
PLATFORM ihp-sg13g2) in `build/flow`: yosys's built-in slang front end
(SYNTH_HDL_FRONTEND = slang), `flow/constraint.sdc` (CLK on port `clk` at
10 ns, a 5% derate late and early, HI and LO 4 ns after CLK falls, RST_N
false-pathed into the reset synchroniser), and CORNERS = slow fast with the
platform's SLOW_LIB_FILES (1.08 V, 125 C) and FAST_LIB_FILES (1.32 V, -40 C).
`flow/corner_report.tcl` writes each corner's worst setup and hold paths into
the flow's final report (`6_corners.rpt`), and `benches/flow.py` prints the
flow rows' figures from it, from the detailed router's report and from the
final metrics. Since no repair closes paths of many clock periods, the flow
repairs setup on the worst endpoint only, repairs hold alone after the clock
tree, skips the repair after global routing and places without timing
(flow/config.mk says which variable does each).

The first run (commit b4a84f7, 2026-12-24, NUM_CORES = 3) synthesised
98,442 cells (1.52 mm2 of cells; 13.3 min wall, 805 CPU-s). After global
routing it held 101,562 standard cells, 1,552,180 um2 in a 3.16 mm2 die at
51% utilisation, with no routing overflow; the flow's global-route report
(global-route parasitics, both corners in one session) gave a worst setup
slack of -169.03 ns at slow (loop_q to sw[16]; clock minimum period
179.03 ns), 623 failing setup endpoints, and a worst hold slack of 0.13 ns
at fast (rst_pipe[0] to rst_pipe[1]) with no hold violation. Each corner
alone, from `flow/corner_report.tcl` on the run's saved global-route database
(`5_1_grt.odb` with global-route parasitics, through the flow's `make run`),
read by `benches/flow.py`: setup -169.03 ns and hold 0.29 ns at slow, setup
-65.39 ns and hold 0.125 ns at fast. Synthesis to
global routing took 40 min of wall time and 4,150 CPU-s. These are figures of
the placed, globally routed netlist, not of a routed and extracted one: the
detailed router left 20,948 violations after its first iteration (26 min),
and the run was stopped during its second, so the routed figures and the
bench's own printout are open (`signoff/pending`).

The flow bench is defined in `benches/flow.toml`, which takes everything from
`signoff/tinrail.toml` and adds the bench; `make flow-rows` runs it with the
flow rows. It stays out of CI while a run takes about an hour on 3 threads:
beside the 95-minute sign-off run it would pass CI's 120-minute stop. The
cell count comes down only with the dividers out of the next state
(`signoff/pending`, ctrl_timing).

## Switch array layout

![switch array layout](doc/sw_array_layout.png)

`layout/sw_array.tcl` draws `circuits/sw_array.sp` in Magic from the kit's
device generators (`sg13_lv_pmos`, `sg13_lv_nmos`); `make layout` writes
`build/layout/sw_array.gds`, and `signoff/sw_array.toml` signs it off alone.
Each unit is a tile of 8.9 x 4.3 um: a channel of eight Metal2 tracks that
carry the column's SW lines down to the bottom edge, the one-inverter gate
buffer, and the power PMOS (coarse 4 x 1.4 um, fine 1 x 0.7 um, L 0.13 um)
with an n-tap in one n-well. 16 columns by 8 rows; the 48 fine units fill rows
2-5, columns 2-13, so that fine and coarse units share one centroid. Metal3
rails (VSS, VOUT, VIN) cross each row, Metal4 straps climb each column,
Metal5 straps cross each row, and TopMetal1 straps 2.6 um wide (VIN, VOUT)
climb each column over the whole array; VIN and VOUT are labelled on
TopMetal1, VSS on Metal4, SW0-SW127 on Metal2 at the bottom edge.

`signoff run signoff/sw_array.toml` on this layout (the clean-clone CI of
commit 8e11c85, 88 s, extracted layout): SIGNOFF PASS. Area
5041 um^2 (142.4 x 35.4 um); DRC (the kit's KLayout deck) no violation;
LVS 384 devices and 131 ports match; 2345 fF of wiring capacitance
(capacitance only); array_on_resistance 7.34 ohm (-40 C) and 7.88 ohm
(125 C) at slow, VIN 0.95 V, 10 mA, against 17 ohm: the same as the
schematic, since no wire resistance is extracted. By hand, with the sheet and
cut resistances of the kit's Magic extraction (88 mOhm/sq on Metal2-5,
18 mOhm/sq on TopMetal1, 9 ohm per via cut, 2.2 ohm per TopVia1, 17 ohm per
contact), the cuts add about 19 ohm in series with each coarse unit (one
Via2 on each contact column is the largest part, 7.5 ohm), 3% of its
channel at slow, and the TopMetal1 straps fed from one end about 5 mOhm:
about 0.2 ohm in all. The planted fault (`tests/faults/vout_strap_no_via.patch`,
the VOUT rail without its Via3) is caught by LVS.

## Ports

| port | direction | level | function |
|---|---|---|---|
| VIN | supply | 0.95-1.32 V | input from the buck; array, gate buffers, comparators, POR |
| VDIG | supply | 1.08-1.32 V | always-on digital supply of the controller; the POR senses it |
| VSS | supply | 0 V | ground |
| VOUT | output | 0.8 V | regulated output, to the package capacitor |
| VREF | input | 1.2 V | bandgap reference, feeds the threshold ladder and the comparator bias |
| CLK | input | VDIG | 100 MHz clock of the comparators and the controller |
| BURST_EN | input | VDIG | 1 allows NLSC burst mode, 0 gives plain integral stepping |
| LOCK | output | VDIG | burst mode locked to a learned input ripple |

A control line at 0 V means off, so an unpowered controller turns no unit on,
and, with VREF present, the POR holds RST_N low while VDIG is absent. VREF must
come before VIN (the datasheet's start-up and power sequencing).

## Files

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block; `sw_array.sp` and `tinrail.sp` are generated by the scripts beside them |
| `rtl/` | the controller (`ctrl_pkg.sv` state, `ctrl_loop.sv` loop law, `ctrl_burst.sv` slew-rate detector and burst mode, `tinrail_ctrl.sv` top) and its d_cosim wrapper |
| `tb/` | the controller bench on a behavioural plant, and `gen_plant.py`, which tabulates the plant's unit currents from the kit; `logic_tb.sv`, the same checks around the real-number model; `ctrl_cases.svh`, the stimulus, observers, verdicts and cases that the two benches share |
| `model/` | the real-number model (`tinrail_model.sv`), its ripple bench (`model_tb.sv`), the unit DC deck, the model bench (`model_bench.py`), the sweeps (`sweep.py`) and the generated parameter files of each corner (`params/`) |
| `benches/` | ngspice decks, and `measure.py`, which prints the top-level figures from the waveforms each deck writes |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurements; `tests/cases/` holds their inputs, `tests/faults/` the planted layout fault |
| `layout/` | the switch array's Magic Tcl script and the script that draws its picture |
| `doc/` | design review table, design failures and the layout picture |

## Building and testing

The project needs `signoff`, the machine's sign-off command, besides ngspice 45,
Verilator 5.046, Icarus Verilog 13, GNU make and Python 3. `signoff run` ends
with one verdict line, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`.

The test command is `make check`. It checks the generated netlists, lints the
RTL, runs the controller bench at three plants, the planted controller bugs
(each a patch applied to a copy, whose named check must fail), the controller's
bench around the model and the measurement tests, then
runs `signoff run` on every configuration in `signoff/`, printing its wall and
CPU time, and prints `signoff/pending`. `.ci/run` installs the Debian packages
that it uses, builds from source and calls `make check`.

| target | what it does |
|---|---|
| `make rtl` | builds the controller as a d_cosim library with `ngspice vlnggen` |
| `make netlists` | regenerates `circuits/sw_array.sp` and `circuits/tinrail.sp` |
| `make ctrl-bench` | controller against the behavioural plant at ss, tt and ff unit currents; cases that fail and stay in are listed in `tests/cases/ctrl_known_misses.txt` |
| `make ctrl-bugs` | each deliberate test bug in `tests/cases/ctrl_bugs/` applied to a copy of the controller: its named check must fail |
| `make test-measure` | tests of `benches/measure.py`, `benches/sim_cost.py`, `benches/crossings.py`, `benches/logic_count.py`, `model/model_bench.py` and `model/sweep.py` |
| `make layout` | the switch array's GDS in `build/layout/`, with Magic's own DRC count, which must be 0 |
| `make layout-png` | `doc/sw_array_layout.png` from that GDS, with KLayout's Python module |
| `make sim` | the real-number model at the ripple condition (tt parameters; `MODEL_CORNER=slow` or `fast` for the others), its ripple figure and `build/model/ripple_model_tt.png` of VOUT and LOCK, in seconds |
| `make sim-transistor` | the ripple deck at tt on transistors, and `doc/ripple_tt.png` of VOUT and LOCK (about 36 CPU-min) |
| `make model-params` | the block runs of bench `model_params` at tt, slow and fast, and the model's parameter files `model/params/CORNER/tinrail_params.svh` |
| `make model-sweeps` | the model over load 0.2-10 mA, VIN centre 1.0-1.3 V, ripple 20-80 mV p-p, ripple 0.3-3 MHz and burst mode on and off (`sweep-load`, `sweep-vin`, `sweep-amplitude`, `sweep-frequency`, `sweep-burst`), a table each in `build/model/` |
| `make logic-bench` | the controller's checks around the model (`benches/logic_bench.sh`); fails on a failed check not listed in `tests/cases/logic_known_misses.txt` |
| `make model-bench` | the model bench at every corner with rows model_ripple and model_toggles (`benches/model.toml`, outside CI; about 2 CPU-h) |
| `make logic-reset` | the Icarus reset test alone (`benches/logic_reset.sh`) |
| `make flow`, `make flow-rows` | the controller through the stock OpenROAD flow (`benches/flow.sh`), and the same with the flow rows (`benches/flow.toml`), outside CI |
| `make datasheet-plots` | the datasheet's curves (`doc/ds_*.png`) from the run folders of the last whole sign-off run, or of `DS_SPEC`, by `benches/plot_datasheet.py` |
| `make sim-cost` | CPU-s per simulated us of the ripple condition at tt |
| `make ripple-nlsc` | the ripple deck with BURST_EN = 0 at every corner (outside CI), beside CI's burst-mode figures |
| `make fall-tt` | the locked 6 to 0.2 mA load fall at tt on transistors (outside CI); on the controller bench's plant burst mode does not lock at 6 mA at ss and tt with the half-width fine units (ff locks, N = 13), so that bench runs the fall from 3 mA as well |
| `make crossings` | each block's bench once at each crossing (ss 125 C; ff 125 C at VIN 0.95 and 1.32 V; tt with bcs and with wcs passives; VIN/VDIG 0.95/1.32 and 1.32/1.08 V at tt), outside CI, through `benches/crossings.toml` (signoff/tinrail.toml and the two passives corners that the locked file lacks), and the table `doc/crossings.md`; about 17 min with `-j 2` |

To simulate one bench at one corner while designing:
`signoff sim signoff/tinrail.toml ripple --corner tt`.

## Simulation cost

`make cost-table` in the clean-clone CI of commit 27803c3 (2026-12-24, 8 cores,
eight runs at a time and nothing else running; schematic; ngspice's own transient
time; vdig_late's two runs, 2.6 us each, are not in its deck list):

| deck | corner | runs | simulated us | CPU-s | CPU-s per us |
|---|---|---|---|---|---|
| dropout | slow | 2 | 4.00 | 1220 | 305 |
| iq | tt | 1 | 1.80 | 609 | 339 |
| loadstep | fast | 1 | 2.85 | 765 | 268 |
| loadstep | slow | 1 | 2.85 | 779 | 273 |
| loadstep | tt | 1 | 2.85 | 752 | 264 |
| regulation | fast | 12 | 19.20 | 5999 | 312 |
| regulation | slow | 12 | 19.20 | 5910 | 308 |
| regulation | tt | 12 | 19.20 | 4976 | 259 |
| ripple | fast | 1 | 6.50 | 1671 | 257 |
| ripple | slow | 1 | 6.50 | 1763 | 271 |
| ripple | tt | 1 | 6.50 | 1712 | 263 |
| startup | fast | 2 | 5.60 | 2491 | 445 |
| startup | slow | 2 | 5.60 | 2471 | 441 |
| startup | tt | 2 | 5.60 | 2294 | 410 |
| all | | 51 | 108.25 | 33415 | 309 |

With the earlier comparator the same 51 runs cost 324 CPU-s per us in the CI
of fe53ae6 and 454 in that of b61b35e, on the same circuits and with the same
figures; during the latter the machine also ran other jobs. The cost per us
moves with the machine's load by as much as half again.

The real-number model runs the 6.5 us ripple condition in about 1 s of CPU
(0.202 CPU-s per simulated us over both of the bench's model runs, commit
2e7540a), against 358.4 CPU-s per us for the transistor run of that bench.

The whole tinrail run took 5256 s and 38,606 CPU-s against the 45 minutes
budgeted (pending `cpu_budget`; doc/failures.md has the attempts). The 51
top-level runs that the rows ask for come to 108 simulated us; at 309 CPU-s
per us that is 33,400 CPU-s before the block benches, against 21,600 CPU-s in
45 minutes on 8 cores, so the budget needs the cost per us about halved. With
the drawn array extracted one regulation run
cost 1.29 times the schematic's (pending `layout`).
