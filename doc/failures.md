# Design failures

Each note gives what failed, its cause and its fix. Open failures stand in
`signoff/pending` with their figures. Transistor figures are schematic, from
`signoff sim` or `signoff run` at the corner named. Figures on the controller
bench's plant (`make ctrl-bench`: the RTL against switch unit currents
tabulated from the kit's models in `tests/cases/plant/`, with the output
capacitor and load as equations) come from bench runs on the RTL of each
attempt; the attempts that were not kept were not committed, so only the kept
law's figures can be rerun.

## Top-level runs stopped with "timestep too small"
The first cut's top-level runs stopped after 0.9-5 µs under loose solver
settings, and cost about 1000 CPU-s per simulated µs under tight ones. The stop
is a Newton divergence in a StrongARM's regeneration: the step control lets the
step grow while the latch nodes look quiet, the implicit step across the
regeneration then blows up, and the kit's PSP103, which runs through OSDI,
restarts every retry from the diverged iterate. A charge tolerance (`chgtol`)
below the charge on the latch nodes makes the step control track them.

Fix: gear integration, reltol 1e-3, KLU and chgtol 5e-16 C for every bench,
with one-inverter gate buffers (half the array's devices). With these, every
ripple, regulation and load-step run at tt, slow and fast reached its end.

At slow with VIN 0.95 V and 10 mA the comparators' latch nodes hover near
mid-rail for nanoseconds after CLK falls (both at 0.41-0.55 V, 2.8 ns into the
evaluation, in a run that saved them), and the start-up and dropout runs still
stopped. Attempts, each the same deck at slow:

| setting | dropout, -40 C | dropout, 125 C | start-up, 0.2 mA | start-up, 10 mA |
|---|---|---|---|---|
| chgtol 5e-16 | stopped at 1.473 µs | end | stopped at 2.571 µs | stopped at 1.862 µs |
| chgtol 5e-16, 2 fF on each latch and integration node | | | end | stopped at 2.664 µs |
| chgtol 5e-16, abstol 1e-13 | stopped at 1.935 µs | stopped at 1.821 µs | end | stopped at 2.363 µs |
| chgtol 5e-16, reltol 2e-3 | | | stopped at 1.451 µs | stopped at 1.993 µs |
| chgtol 5e-16, trapezoidal | | | stopped at 1.741 µs | stopped at 2.424 µs |
| chgtol 2e-16, reltol 2e-3 | stopped at 1.433 µs | end | | stopped at 1.792 µs |
| chgtol 2e-16 | end | end | end | stopped at 2.674 µs |
| chgtol 1e-16 | | | end | end |

itl4 of 50 stopped at the same time as the plain setting, and vntol 1e-7
stopped sooner (1.092 µs). So the dropout deck sets chgtol 2e-16 and the
start-up deck 1e-16 for their own runs; they cost 19% and 35% more time points
than the common setting. The lasting fix is a comparator that regenerates
firmly at 0.95 V, slow and cold (pending `cmp_rows`).

## Ripple deck judged unlocked ripple as locked
`benches/ripple.sp` used a parameter inside `.control`, which ngspice does not
evaluate there, so the lock time was never found and the p-p was taken over
the last 2 µs whatever LOCK did. Fix: the deck writes its waveforms and
`benches/measure.py` finds LOCK against half the saved VDIG level. When LOCK
never rises it prints no ripple figure, so the row fails.

## Benches started from a released controller
The first cut's top-level benches started from an operating point in which
RST_N was already high and the thresholds were at their final value, so the
count rose from 0 at 8 units per clock and VOUT peaked at 0.996 V. Fix: every
top-level bench starts with RST_N low and the latches cleared, and the POR
delay capacitor part charged, so the controller is released about 40 ns into
the run and the soft start runs as on silicon.

That reset lasted 33-52 ns over corners and VIN, and the soft-start discharge
took 75-133 mV off the thresholds meanwhile. VOUT then sat above the window,
the count stayed at 0 while the 10 mA load came on, and VOUT fell to
0.50-0.55 V before the loop caught it; seven of the 36 regulation runs were
still moving in their last 350 ns (CI run of 2026-12-23). Fix: the POR delay
capacitor starts at 0.48 VIN instead of 0.45 VIN, so the release comes 7-21 ns
in and the thresholds lose 20-40 mV (the POR and ladder alone at tt, slow and
fast, VIN 0.95, 1.1 and 1.32 V; at 0.49 VIN some corners were released at the
first time point, which the rule above forbids).

In the same runs a coarse run down was entered at count 0 (VOUT above the
lowered window), which moved nothing but marked a coarse run, so the coarse run
up that followed 8 clocks later took half steps. Fix: no coarse run at an end
of the count.

## Start-up overshoot and slow recovery
Once released, the first cut's thresholds ramped faster than the loop follows
(VREF_L at 0.45 V 0.27 µs and at 0.79 V 0.84 µs after release, ladder bench at
tt), and the NMOS input pairs do not decide near 0 V, so the latches kept their
clear state (then HI = 1, LO = 0: "VOUT above") and the count stayed at 0
until the target had passed the comparators' wake level. The loop then caught
up from VOUT = 0 V with coarse steps and overshot: at 0.2 mA 62.7 mV (tt),
70.8 mV (fast) and 44.0 mV (slow), decaying at the load's 43 mV/µs.

Attempts, each `signoff sim signoff/tinrail.toml startup --corner tt` (both
loads, schematic):

| attempt | 0.2 mA: settle, overshoot | 10 mA: settle, overshoot |
|---|---|---|
| first cut | not settled in 2.8 µs, 96 mV (one scratch run) | 0.79 µs, 3.4 mV |
| 20 kΩ in series with each soft-start switch (VREF_L 0.79 V 1.25 µs after release), first-cut controller | 1.58 µs, 27.5 mV | 1.18 µs, 3.2 mV |
| the same ramp, latches clear to "VOUT below" (HI = 0, LO = 1), 160-clock start window without coarse runs or burst mode | 1.08 µs, 4.4 mV | 1.28 µs, 4.0 mV |

The kept fix is the last row. With the latches cleared to "below", the loop
steps VOUT up from release at one unit per clock; the comparators wake as
soon as VOUT is above their input pairs' threshold, VOUT being then the higher
input of both, and they hold VOUT there ("above") until the ramping target
passes it. So the start does not depend on a decision near 0 V, and VOUT
meets the target well below 0.8 V instead of catching up from 0 V. The
controller bench runs the same start on its plant from VOUT = 0 V, with
the latches cleared and with a clear that failed (`make ctrl-bench`,
start cases). The soft-start discharge device was weakened to 8 µA at tt
(the POR's release delay still empties the hold capacitor), so that the 40 ns
reset of the top-level benches that start near their operating point takes
0.094 V off the thresholds (ladder bench, tt) instead of emptying them.

With the preamplified comparators (next section) the same start overshoots
again at 0.2 mA: settled 1.90 µs, 53.5 mV above final (10 mA: 1.34 µs,
22.7 mV; `signoff sim ... startup --corner tt`, schematic). VOUT stays below
the ramping target until 0.74 V while the count rises one unit per clock, so
it meets the target with several milliamperes of surplus, and in the start
window the count comes down one unit per clock. A start window with the
normal hold-off was tried on the controller bench's plant and overshot 56-62 mV at tt.
Open (pending `startup_overshoot`): the start needs a rate that follows the
ramp, or a reload at the first crossing sized to the ramp's current.

In the CI run of 2026-12-23 the start at slow and 10 mA did not settle within
10 mV before the last 0.3 µs of the 2.8 µs run (overshoot 23.0 mV): at slow the
soft-start target itself reaches 10 mV of final only 1.67 µs after release
(ladder bench, wcs passives), and the 160-clock start window ends before it.
Open (pending `startup_time`).

A run that saved every control line (tt, 0.2 mA) showed why: the hold
capacitors of the thresholds charge from VREF through the soft-start switches
while VIN is still low, and the 8 µA discharge has not emptied them at release
(VREF_L 0.16 V), while VOUT is at 0 V. The count then rose one unit per clock,
VOUT lagged the target by up to 0.3 V, and it crossed the target with 48 fine
and 11 coarse units on. The controller bench's plant was made to show this:
its units now saturate at large VSD (0.26 mA a fine unit at 1 V against
0.138 mA at 0.3 V; the same transistor run gave about 0.23 mA), and its target
starts at 0.2 of final and rises at a near constant rate to 0.71 of final, then
settles exponentially, as VREF_L did in that run.

| attempt (controller bench, start cases, ss/tt/ff, 0.7-1.4 µs ramps) | worst overshoot | worst settle |
|---|---|---|
| one unit per clock in the start window, as before | 39.3 mV (tt, 0.7 µs, 0.2 mA) | 2.14 µs |
| two units per clock in the start window | 67.9 mV (tt, 10 mA: a limit cycle of two-unit steps) | 2.10 µs |
| one unit per clock, two once a run has lasted six clocks | 27.8 mV (ff, 1.4 µs, 10 mA) | 2.21 µs (1.4 µs ramps) |
| the same, doubling further up to 4 or 8 | 146 mV (ff, 10 mA) | 2.23 µs |

The third is kept: a long run means that VOUT lags the target, and the larger
step ends at the next decision of the other side, so the loop near balance
still moves one unit per clock. On transistors its first form (step two once
a run had lasted six clocks, kept until the side changed) overshot 9.9 mV
(0.2 mA) and 9.8 mV (10 mA) at tt and settled 0.89 and 1.42 µs after release
(`signoff sim ... startup --corner tt`, schematic); the committed form did
worse in CI (below). The settle
misses with 1.4 µs ramps are the target's own: it is still more than 10 mV
from final 2 µs after release. The same law makes the recovery from count 0
at 10 mA, with the load on during a 40 ns reset, overshoot 46-59 mV on the
controller bench's plant (listed misses `*_recover_10mA`; the planted bug for the reload now
names `tt_recover_2mA`).

In the CI run of 2026-12-23 on commit f0ea4be (the kept law, written as a
step that doubles every six clocks up to two, with no coarse run at an end of
the count), the start at tt overshot 24.3 mV at 0.2 mA and 57.2 mV at 10 mA,
and at tt and fast with 10 mA VOUT was not within 10 mV before the run's final
span. At 10 mA VOUT held 5-20 mV below the window through the start window,
and the disturbance (a dip to -65 mV, then +41 mV) came when the 160-clock
window ended, 1.6 µs after release; at 0.2 mA VOUT jumped from -6 to +21 mV at
the same moment. The likely cause: a long start run still open at the window's
end keeps its reload, which then happens at a later side change from the
start's trip count. A change that clears that run when the window ends passed
the controller bench at ss, tt and ff but broke the Verilator build (its
combinational order), so it is not in. Open (pending `startup_overshoot`,
`startup_time`).

That change, made again with the order mended, left both figures as they were
(tt: 0.2 mA 1.57 µs, 24.9 mV; 10 mA not settled, 57.2 mV; `signoff sim ...
startup --corner tt`, schematic). Two copies of the same deck that saved every
switch line and both thresholds showed the real causes:

- At 0.2 mA VOUT passed the ramping target at about 4.4 V/µs, the count went
  to 0, and VOUT waited 15 mV above final for the target. That run of "above"
  had lasted six clocks, so when the target reached VOUT the start reload took
  the count to the midpoint of 0 and its trip count, 16 fine units at once:
  VOUT jumped from -5 to +25 mV.
- At 10 mA the count sits on the full-width units (about 54 of 128), where one
  step is four quarter units. Without hold-off the start window cycled
  through the window at 20 mV p-p with runs of six clocks, and the first
  coarse run after the window stepped 8 counts, 32 quarter units, a clock
  (dip to -65 mV, then +41 mV).

| attempt (`signoff sim ... startup --corner tt`, schematic) | 0.2 mA: settle, overshoot | 10 mA: settle, overshoot |
|---|---|---|
| a long start run still open at the window's end is cleared | 1.57 µs, 24.9 mV | not settled, 57.2 mV |
| the same, and no start reload after a run that held the count at an end | 1.19 µs, 13.5 mV | not settled, 57.2 mV |
| the same, and coarse steps a quarter as large on the full-width units, an upward coarse run reloading two of its steps lower (three in the kept form, next section) | 1.19 µs, 13.5 mV | 1.66 µs, 10.8 mV |

A fourth law, the normal hold-off in the start window until a run has
lasted six clocks, was tried on the controller bench only: it overshot 51 mV
at tt with a 0.7 µs ramp and 0.2 mA.

The third row met both start-up rows at every corner in those runs (slow
1.29/1.28 µs, 2.6/0.0 mV; fast 0.94/1.95 µs, 7.3/15.1 mV; `signoff sim ...
startup --corner slow|fast`, with the two-step reload), and was committed with
the three-step reload of the next section (commit cb107ef). Its whole CI
run (clean clone, empty HOME) failed, so it is not on main; it waits on the
branch `start`:
- ripple at slow: LOCK never rose in the 8 µs run, so no locked p-p;
- startup_time at fast, 10 mA: not settled before the final span;
- vout_mean: 5 of 36 runs gave no mean; at tt, 10 mA, VIN 1.0 V the recovery
  from count 0 dipped to 588 mV and swung again to 670 mV at 0.6 µs, because
  the quartered coarse steps lift the count slowly on the full-width units;
- `signoff run` took 4219 s of wall time and 33207 CPU-s, over the hour
  (commit f0ea4be: 3044 s, 23993 CPU-s).

Main keeps the law of commit d73094b. Open (pending `startup_overshoot`,
`startup_time`).

## Upper comparator blind in one mismatch sample at VIN 1.0 V
In mismatch sample 1 at VIN 1.0 V, 10 mA, HI never rose while VOUT_core sat
29 mV above VREF_H (tt: VOUT 0.822 V; fast: 0.830 V), so the loop stayed there.
The first cut's comparator offset was the likely cause: its latch devices
(W 1 µm, L 0.13 µm) carry about 11 mV of VT sigma each, and the means of the
36 runs spread over 0.768-0.850 V. With the preamplified comparators (0.71 mV
sigma over 30 seeds, CI run of 2026-12-23) every mean that the same run printed
lies within 0.786-0.804 V. Fixed; the remaining `vout_mean` item is below.

## Mean VOUT has no figure at 10 mA and VIN 1.32 V
In the CI run of 2026-12-23, 7 of the 36 regulation runs printed no mean,
because VOUT still moved by 5.7-10.7 mV between the halves of the last 350 ns:
all three samples at slow, and sample 2 at tt and fast, at 10 mA and VIN
1.32 V, and two more fast runs. There the units carry the most current per
step and the loop limit-cycles at 14-16 mV p-p with a period near the mean's
window. Open (pending `vout_mean`).

## Comparators over the quiescent-current budget
The two window comparators draw most of the 68.2 µA that the macro takes from
VIN at tt and 0.2 mA, against 60 µA for the whole macro. Each decision moves
the input pair's channel charge (15 µm² of gate at about 0.4 V overdrive) and
the kick-cancelling dummies are switched from VIN every clock. The second
design below meets the current, kick and timing rows; its offset is still
open (pending `cmp_offset`).

The `cmp` bench prints the VIN current of both halves (`icmp_ua`) and the
margin before the capture edge (`ready_margin_ns`). The first cut drew
67.2 µA for both halves at tt, 1.1 V, kicked the tap by 1.24 mV (tt) and
2.96 mV (fast), and left 0.59 ns before the capture edge at slow. The 1 mV offset row needs more gate area than the
first cut's 15 µm² per device: the kit's 3.9 mV·µm is per device, so a pair of
15 µm² devices has a ΔVT sigma of 1.42 mV, and about 48 µm² per device is
needed for 0.8 mV. A StrongARM whose input pair ends every evaluation in triode
at full gate drive dumps that pair's channel charge into VIN at reset, so the
current grows with the area that the offset needs.

Tried: a dynamic-bias preamplifier (tail capacitor, drains precharged to VIN)
with a 50 µm² pair (W 20 µm, L 2.5 µm), followed by a small StrongARM clocked
two gate delays later. One plain ngspice run of one comparator at tt, 1.1 V,
inputs ±5 mV about 0.8 V, for each variant:

| variant | VIN current, one comparator | decision |
|---|---|---|
| tail 74 fF, stage-2 pair 4.5 µm² | 10.3 µA (the `cmp` deck in plain ngspice: 20.6 µA for both halves) | wrong sign; the drains fall to the pair's source (triode), tap error 6 mV |
| tail 13 or 30 fF | 11.0-11.5 µA | wrong sign at ±5 mV |
| tail 54 fF, 54 fF on each drain, stage-2 pair 1 µm², slower delay stage | 8.8 µA | wrong sign at ±5 mV |

Cause of the wrong sign: when the tail switch pulls the pair's source down, the
pair forms its channel and draws part of that charge out of the drains, which
rise by 30-50 mV; the device with more gate drive lends more, so for the first
few hundred ps the drain difference has the opposite sign to the input. The
integrated difference takes over only after about 1.5 ns, with a gain near 2
at 2 ns, too late and too small for the 4 ns decision at slow with the
stage-2 pair's offset. None of these variants was kept.


### Continuous preamplifier in front of a small StrongARM
The comparators now have a continuous NMOS preamplifier (64 µm² per input
device, W 32 µm, L 2 µm, 5.6 µA tail, 114 kΩ rppd loads to VIN) in front of a
small StrongARM, with one bias from VREF for both (`cmp_bias`: 480 kΩ into an
NMOS diode, 1.9 µA from VREF at tt). The bias comes from VREF and not from
VIN because a resistor from VIN gives (VIN − VGS)/R, which changes by about
2.8× over 0.95-1.32 V, while the load drop then follows a resistor ratio. The
input pair's channel charge no longer moves each clock, so the VIN current is
the tails plus the latch's switching charge.

Each step below was measured with the `cmp` bench (`signoff sim ... cmp
--samples 0`) or with a plain ngspice deck of `window_cmp` with ideal
thresholds at 0.8 V (offset from a 0.1 mV-per-clock ramp, mismatch seeds 1-5
of the kit's mismatch libraries; the preamplifier's own part from a DC sweep
with the clock stopped).

| variant | result | why it was not kept |
|---|---|---|
| latch pair 4 µm² (W 4 µm, L 1 µm), cross-coupled W 1 µm, L 0.3 µm, latch tail W 2 µm, L 0.13 µm, loads 100 kΩ | `cmp` at tt, 1.1 V: 30.1 µA, kick 1.18 mV (1.50 mV at tt, 0.95 V); slow 22.9 µA, resolve 1.95 ns, kick 0.52 mV | the latch pair's gate charge in triode kicks dp and dn by 300 mV at each decision, and the 15 fF overlap Cgd of the INN device passes it to the tap |
| latch pair 2 µm² (W 2 µm, L 1 µm) | offset of 10 halves (seeds 1-5): 1.74 mV rms, of which the latch 1.38 mV at the input (9.7 mV at its own input), the preamplifier 0.87 mV | the cross-coupled pair's mismatch dominates once the latch input pair is small; the preamplifier's gain is 7, not the 8-10 that was planned |
| latch pair W 4 µm, L 0.5 µm, cross-coupled pairs L 0.5 µm, latch tail W 1 µm, L 0.5 µm, loads 128 kΩ | latch part 0.96 mV rms at the input (seeds 1-4) | kept with 114 kΩ loads, below |
| as above, cross-coupled NMOS W 2 µm, latch tail L 1 µm | latch part 0.68 mV rms; `cmp` at tt 31.8 µA; at VIN 0.95 V (tt and fast) the decision after the step to the low side came a clock late (12.9 and 12.1 ns) | over the current budget, and the slower preamplifier (128 kΩ with more latch capacitance) has not settled 5 ns after the bench's 2 mV step |

Kept: latch pair W 4 µm, L 0.5 µm, cross-coupled pairs W 1 µm, L 0.5 µm,
latch tail W 1 µm, L 0.5 µm, loads 114 kΩ. `cmp` bench, schematic, one run
each:

| corner, VIN | icmp_ua | resolve_ns (below / above) | ready_margin_ns | tap_kick_mv | offset_mv, nominal |
|---|---|---|---|---|---|
| slow, 0.95 V | 22.2 | 2.23 / 1.80 | 2.77 | 0.33 | 0.27 |
| tt, 1.1 V | 28.95 | 1.07 / 0.96 | 3.93 | 0.64 | 0.20 |
| tt, 0.95 V | 26.2 | 1.74 / 1.54 | 3.26 | 0.81 | 0.67 |
| fast, 1.32 V | 37.3 | 0.55 / 0.49 | 4.45 | 0.99 | 0.17 |
| fast, 0.95 V | 28.1 | 1.23 / 1.08 | 3.77 | 0.98 | 0.80 |

The preamplifier's time constant is about 4 ns (114 kΩ and an estimated
35 fF per output), so a step of VOUT reaches the latch with about 70% of its
final size after one 5 ns half clock. The bench's resolve figure includes
this settling, because its input steps 5 ns before the sampling edge. In the
loop it adds about one time constant (4 ns, under half a clock) of delay to
a fast VOUT step.

The offset misses its row. With the plain deck, seeds 1-5, the kept design
gives 1.37 mV sigma over the 10 halves (1.26 mV over the 14 halves of seeds
1-7). The preamplifier's pair gives 0.69 mV by the kit's coefficient
(0.91 mV over those 10 halves), and the latch adds 0.96 mV at the input
because the preamplifier's gain is only 7 (gm/I about 21/V times a 0.32 V
drop, which VIN 0.95 V does not let grow). A larger latch lowers its
part (0.68 mV) but costs current and settling, and a larger latch input pair
costs kick. The row's own run (`signoff sim signoff/tinrail.toml cmp --corner
tt --samples 30`, upper half through the ladder) gives 1.07 mV sigma
(−2.21 to 1.85 mV) against 1 mV; over those 30 samples the current stays at
28.6-29.7 µA, the kick at 0.62-0.67 mV and the resolve time at 0.99-1.10 ns.
That run was made before a last edit of the file (comments and the tail's
source perimeter). The whole `signoff run` of the CI run of 2026-12-23, on the
committed file, gives 0.71 mV sigma over its 30 samples, and the row is met
there. The two runs were not compared sample by sample, so why they differ
is not known.

### Start-up dead zone
Below the preamplifier's wake level its tail starves. A small NMOS (W 1 µm,
L 2 µm) from dn to the pair's common source, biased like the tail, then
conducts, because the tail pulls the common source to VSS. It pulls dn
50-140 mV below dp, so the latch reads INN above INP. Both halves take VOUT on
INP and their threshold on INN, so this default reads "VOUT below" in each:
HI = 0 and LO = 1. Once the pair carries the tail current, the common source
rises (0.55 V at tt with 0.8 V inputs) and the device's subthreshold current
falls by exp(−0.55 V/UT), far below a picoampere by hand estimate; its offset
at 0.8 V was not measured separately from the nominal offset above.

HI and LO after three clocks, both thresholds at the common mode, VOUT at the
common mode plus the difference (plain ngspice, one run each):

| common mode | difference | tt, 1.1 V | slow, 0.95 V | fast, 1.32 V |
|---|---|---|---|---|
| 0.0 V | 0, +5, −5 mV | HI 0, LO 1 | HI 0, LO 1 | HI 0, LO 1 |
| 0.2 V | 0, +5, −5 mV | HI 0, LO 1 | HI 0, LO 1 | HI 0, LO 1 |
| 0.4 V | +5 mV | HI 1, LO 0 | HI 1, LO 0 | HI 1, LO 0 |
| 0.4 V | −5 mV | HI 0, LO 1 | HI 0, LO 1 | HI 0, LO 1 |
| 0.4 V | 0 | HI 1, LO 0 | HI 1, LO 0 | HI 1, LO 0 |

The lowest common mode at which ±5 mV is decided correctly, in 50 mV steps:
0.25 V at tt and fast, 0.30 V at slow.

## Undershoot at slow
The 1 to 5 mA step dipped VOUT by 119.8 mV at slow with the first cut (40.8 mV
at tt, 42.9 mV at fast), with the lowest point 275 ns after the step. With the
repaired controller, the preamplified comparators and the load switched on
after the release, the CI run of 2026-12-23 gave 42.8 (tt), 46.0 (slow) and
37.0 mV (fast), and 16.2-36.7 mV of overshoot after the dip. Fixed.

## Burst mode does not lock at slow
At slow (VIN 1.1 V ripple condition) LOCK never rose in the ripple run, so
there is no ripple figure there; at tt and fast LOCK rose at 4.11 and 3.12 µs.
The slew-rate detector cannot raise its flag (it drops the last clock of each
interval and K equals the reachable maximum) and learning times from the moment
it starts. At tt a run at reltol 1e-4 took the same decisions as the common
setting up to 4 µs and then lost LOCK at 6.14 µs with 16.4 mV p-p, where the
common setting held 7.8 mV: after LOCK the controller's decisions depend on
sub-millivolt differences. Open (pending `ripple`).

## LOCK too late for the ripple deck after the learning repair
The repaired learning (F9) locks only after both half periods have been
measured from confirmed turning points and each has repeated within an
eighth, which takes two whole ripple periods after the first turning point,
and burst mode waits for the start window. With the 160-clock start window
and the thresholds starting from 0 V, LOCK rose at 7.50 µs in the 8 µs ripple
deck at tt (`signoff sim ... ripple --corner tt`, schematic, one run), too
late for the two measured periods after one more, so the row had no figure;
the first cut had locked at 3.1-4.1 µs. On the controller bench's plant LOCK comes 4.7 µs
after release at tt and 9.8 µs at ss (`make ctrl-bench`).

Attempts, each the 8 µs ripple deck at tt in a scratch copy (`signoff sim
... ripple --corner tt`, schematic, first-cut comparators, thresholds starting
at final so that the start window is cancelled), LOCK needing 5.0 µs or less:

| attempt | LOCK |
|---|---|
| the repaired learning as kept | 6.50 µs |
| half periods matched within a quarter instead of an eighth | 5.11 µs |
| LOCK after three half periods (one repeated, the other plausible) | never in 8 µs |

The second came closest, but on the controller bench's plant at ss it locked on a wrong
half period (20 clocks) and burst mode then gave 19.6 mV against 7.9 mV, so
it was not kept.

With the true triangle on VIN (below), LOCK rose at 3.29 µs at tt and 3.35 µs
at fast, but at 7.80 µs at slow, too late for the deck (`signoff sim ...
ripple --corner slow`, schematic). On the controller bench's plant at ss the cause shows:
the count moves only about two fine units per half period, VOUT drifts across
the window inside each half, and near VIN's minimum it stays below the window
for six clocks, so a coarse run starts and ends burst mode before the second
half period is timed. A fourth attempt, a longer same-side run (9, 12 or 15
clocks) before coarse steps while in burst mode, never locked at ss either and
raised the load-step undershoot to 68-87 mV (ss) and the overshoot after it to
75-88 mV (tt, ff), because the load step meets burst mode before the slew-rate
flag ends it; not kept. Open (pending `ripple` at slow).

## Ripple grew with the preamplified comparators: VIN was no triangle
With the preamplified comparators (CI run of 2026-12-23 and `make
ripple-nlsc` the same day, 8 µs runs, schematic), VOUT p-p over the last 2 µs
was 21.4 mV at tt and 28.2 mV at slow, with burst mode on (never locked) and
off alike. The comparators were suspected, but a run that saved HI, LO, VIN
and every control line showed VOUT quiet (count steady, inside the window)
for half of each period and a 20 mV excursion once a period, right after VIN
fell 46 mV within one time step. The ripple source was `PULSE(... 0 500n 500n
0 1u)`: ngspice takes a zero pulse width as not given and uses its default,
so VIN rose for 500 ns, held its top to the end of the period and dropped at
once, a sawtooth with a step rather than the specification's triangle. A
10-line deck with the same source and a repeating PWL beside it showed the
held top (1.125 V at 750 ns, where the triangle is at 1.100 V).

Fix: the ripple and fall decks drive VIN with `PWL(0 {vdd-0.025} 500n
{vdd+0.025} 1u {vdd-0.025}) r=0`. With the triangle, the ripple deck at tt
locked at 3.29 µs and gave 7.90 mV p-p, and 7.91 mV with burst mode off
(`signoff sim ... ripple --corner tt`, with and without `--at burst=0`,
schematic). The figures of the first cut's ripple runs came from the same
source.


## Slew-rate detector could not tell a ramp from the ripple
The first cut dropped the step at the last clock of each 8-clock interval and
tested |SR| > 4, while hold-off 3 lets at most 4 integral steps fit, so the
flag never rose and burst mode was entered after any 32 quiet clocks. Counting
every clock was not enough: on the controller bench's plant the integral loop makes at most
two net steps in 8 clocks before coarse mode takes over, under a load ramp and
under the 1 MHz ripple alike. Fix: every clock counts, coarse steps count until
the flag has risen for that transient, and K = 2. The flag now rises on the
load ramp at every plant (`make ctrl-bench`, `*_sr_ramp`; a planted bug that
counts integral steps only fails it), but it also rises under the ripple at
some plants (listed misses `*_ripple_no_flag`). Open in part.

## Locked segment drifts off the ripple
Once the segment cancels the ripple, the integral count no longer shows the
ripple's turning points. The repair re-times the segment at every confirmed
turning point of the whole count (integral plus segment) and empties it when
the integral count spans 3 or more in one half period. On the controller bench's plant the
0.933 MHz, 1 to 0.96 MHz and ripple-stop cases still miss at every plant: at tt
the 0.933 MHz case learns 101 clocks against 107.2 and a segment top lands
43.9 clocks from VIN's minimum, and the other two never lock before their
change, so they test nothing (`make ctrl-bench` as committed, listed misses). Open
(pending `nlsc_resync`).

## Load-step overshoot hidden by its measurement
The loadstep measurement took the highest point after the lowest one. After
the 1 to 5 mA step the first coarse run ran past the balance, VOUT rose well
above its level, and a second, deeper dip followed; the peak between the dips
was never counted. Read again from the waves of the CI run of 2026-12-23 on
commit f0ea4be, the overshoot was 37.2 (tt), 50.4 (slow) and 46.9 mV (fast),
against the 15.7, 17.3 and 7.2 mV reported. The controller bench's step case
had the same flaw (a 49 mV peak at tt, reported as 28.5 mV). Both now take the
highest point over the whole settling time, and `tests/test_measure.py` has a
case with a deeper second dip.

Cause in the design: the first coarse run steps 8 counts a clock, VOUT
re-enters the window with the count far past the balance, and the reload acts
about two clocks later; above 48 counts each count is a full-width unit, so a
coarse step there was 32 quarter units. Tried: coarse steps a quarter as large
on the full-width units, and an upward coarse run reloading below the midpoint
by some of its steps (`signoff sim ... loadstep`, schematic, branch `start`):

| attempt | tt: undershoot, overshoot, settled p-p | slow | fast |
|---|---|---|---|
| two steps below the midpoint | 40.6, 18.5, 2.89 mV | 44.6, 17.7, 1.63 mV | 45.0, 41.4, 0.40 mV |
| three steps below the midpoint | 40.7, 18.4, 3.44 mV | not run | 41.1, 24.7, 0.38 mV |

In the whole CI run of the second (commit cb107ef) loadstep gave 40.7, 18.4,
3.44 mV (tt), 44.7, 17.5, 1.26 mV (slow) and 41.1, 24.7, 0.38 mV (fast), but
that run failed on other rows (previous section), so main keeps the law of
commit d73094b with the mended measurement, and the overshoot row is open
there (pending `loadstep_overshoot`). Two steps
subtracted on downward runs as well left VOUT up to 44 mV high for 2 µs after
the locked 6 to 0.2 mA fall at ss and ff, so downward runs keep the plain
midpoint.

## Light-load regulation cycles slower than the mean's span
At fast, 0.2 mA, VIN 1.32 V, one fine unit carries more than the load, so the
loop cycles between counts with a period of about 0.55 µs and 16 mV p-p
(regulation bench, CI run of 2026-12-23, f0ea4be, sample 2). The mean's span
is 350 ns, so its drift test saw a moving VOUT and gave no mean; the same run
at tt, 0.2 mA, 1.32 V rose through the window over 0.8 µs. At 10 mA and VIN
1.32 V that run printed VOUT p-p of 11-21 mV (tt) and 22-37 mV (slow) over the
span; no row limits it. Open (pending `vout_mean`).

## Burst mode adds ripple at slow
With burst mode off the ripple condition gave 7.84 mV at slow and 8.00 mV at
fast (`signoff sim ... ripple --corner slow|fast --at burst=0`, commit
d73094b, schematic), against 11.75 and 7.92 mV locked with burst mode on in the
CI run of f0ea4be (tt: 7.91 against 7.52 mV). At slow the locked segment adds
ripple instead of cancelling it; the re-timing misses of the controller bench
(pending `nlsc_resync`) are the likely cause, not yet shown. Open (stretch row
`ripple_stretch`, pending `nlsc_resync`).

## Switch array layout: first DRC runs
The first drawn array (`layout/sw_array.tcl`) failed DRC three times. Magic's own
rules found Metal2 closer than 0.21 µm (M2.b) between each buffer
transistor's gate pad and its contact stubs: the kit's generator puts a Via1
and a Metal2 stub on every contact, and on a device under 0.58 µm wide these
come too close to the gate pad, as the generator's own comment warns; on the
0.15 µm fine buffers the same stubs also broke Metal1 spacing, Metal1 area
and Via1 spacing. Fix: the buffers' contacts stay on Metal1 (`viasrc 0
viadrn 0`) and are wired on Metal1. The kit's KLayout deck then found pSD.k
(pSD area at least 0.25 µm²) at all 128 substrate taps, drawn 0.36 x 0.36 µm;
fix: each tap is 0.8 x 0.36 µm. A first cut of the TopMetal1 straps left
0.17 µm (bottom edge) and 0.27 µm (top edge) of TopMetal1 beyond the TopVia1
of the array's outer rows, where the straps end (Magic: at least 0.32 µm);
the vias moved inward, to 0.35 µm from the tile's edges.

## level_up output rose with VDIG while VIN was absent
The first cut held XA at VDIG with one weak PMOS (W/L 0.15/10 µm) whose gate
is on VIN. On a 100 ns VDIG ramp from 0 with VIN at 0 and IN floating, OUT rose
to 0.39 V at VDIG 0.84 V (ss, -40 C, ramp to 1.32 V): the lighter node XB won
the latch's race, and IN, floating up to 0.15-0.2 V, kept MN1 leaking on XA.
Widening MN1 to 2.5 µm and weakening MP2 to W/L 0.15/0.3 µm made it worse:
0.60 V at ff, 125 C (ramp to 1.08 V).

Fix: sense VIN on VDIG. A PMOS with its gate on VIN raises VA only while VIN is
absent, an NMOS with its gate on VIN holds VA low otherwise, and MND (gate on VA)
holds XB low, so MP1 holds XA at VDIG. With the sense PMOS at L 10 µm, its
channel charge drew VA to -0.31 V during the ramp and OUT still reached 0.27 V
(ss, -40 C, ramp to 1.08 V). At L 2 µm OUT stays at 0.044-0.101 V over tt, ss,
ff, sf and fs, -40 and 125 C (level_up bench runs at each, schematic, out_powerup_v), and the sense
PMOS's leakage at VSG 0.37 V, 41-93 nA at ff (-40 and 125 C), is most of the
block's static current.

## The loop law on the fine segment: coarse runs and their reload
The first coarse runs of the fine-segment law (one coarse unit a clock,
doubling every three clocks to four) reloaded at the midpoint of the trip and
present counts. On the controller bench's plant (kit unit currents, tt) a 2 mA
recovery from count 0 then reloaded at 10 coarse units for a need of 3.5 and
limit-cycled with coarse runs every 0.35 us. Cause: with a step that doubles,
the midpoint of the counts is not where the current balanced. Fix: the run
reloads at the array's mean level over the whole excursion, since VOUT is back
at the threshold it left, so the charge in and out balanced (first reload of
the same case: 30 fine units for a need of 28). A second cause of repeated runs
was the excursion that began while VOUT was already moving; taking the mean
from the excursion's first decision, not the run's, removed it. The surplus of
the last clock, which the decisions have not seen, is given back as an output
offset over four clocks.

Registering HI and LO before the logic put 1.5 clocks between a decision and
the array; at 10 mA and 1.32 V a run's end then overshot 40-120 mV. The next
state is now computed for each of the three decisions and the comparators'
latches select one at the capturing edge: 0.55 clock. The same recovery then
peaks 20-40 mV (controller bench's plant). The price is the timing finding L1 of
doc/design_review.rst, open.

Attempts on the run's step (controller bench's plant, recovery from count 0, worst over ss,
tt and ff at 2 mA and 10 mA with VIN 0.95, 1.0 and 1.32 V):

| run step | peak above 0.8 V | within 10 mV of the window |
|---|---|---|
| 1 coarse unit a clock | 22.7 mV | 1.20 us (10 mA, 0.95 V) |
| 1, doubling every 4 clocks to 2 (kept) | 39.8 mV | 0.89 us |
| 1, doubling every 4 clocks to 4 | 121 mV at 1.32 V | not settled |
| 2 fine units doubling every 2 clocks to 16 | 68 mV | not settled |

Open: recovery into 10 mA at 0.95 and 1.0 V takes 0.50-0.89 us against the
0.45 us aimed at (listed misses).

## Quarter-unit steps at DC
With whole fine steps the DC sweep of the controller bench limit-cycled at
6.1 mV p-p at half of the loads (tt 1.5-2.5 mA): one fine unit moves VOUT's
equilibrium by 10 mV at 2 mA (17 mV at fast), more than the 6 mV window, so
there is often no count whose equilibrium lies inside. Half units helped at ss
and tt but not at fast (6.1 mV at 1.5-1.9 mA). Quarter units carried by one
more fine unit on that share of the clocks (first-order noise shaping) settle
VOUT within 1.5 mV at most loads; used on every first step, they stopped the
count following the input ripple at all, so burst mode could not learn. Kept:
a quarter step after an excursion of the other side or after 31 clocks
inside, a whole step otherwise.

## Start-up with the fine-segment law
Attempts, controller bench start cases (ss, tt, ff; 0.7, 1.0 and 1.4 us
target ramps; 0.2 and 10 mA):

| start law | worst overshoot | misses |
|---|---|---|
| step doubling to 16 fine units a clock | 230 mV (ff) | most |
| step doubling to 1, 2 or 4, no reload | 92-134 mV at 0.2 mA | 0.2 mA at every plant |
| as above, excursion-mean reload | 92 mV | the long catch-up excursion's mean is the ramp's, not the need after it |
| halve the count at the first crossing, at most 96 units off | 97 mV (ss, 0.7 us) | on transistors at tt, 0.2 mA: 45.2 mV |
| halve at the first crossing, then the loop law with coarse runs (kept) | none over 40 mV | none |

The kept law on transistors (`signoff sim ... startup --corner tt`, schematic):
0.2 mA settled 1.01 us, 0.35 mV over; 10 mA 1.07 us, 0.06 mV over. Coarse runs
before the first crossing stay barred: the comparators cannot see VOUT below
their wake level.

## Burst mode on the fine-segment law
The residual count is a poor error signal at these unit sizes: a segment error
of half a unit moves VOUT across the 6 mV window in about 40 clocks, so the
count steps come 20-40 clocks after the error that caused them, in the wrong
half of a 50-clock ramp. Attempts, controller bench ripple case at ss, tt and
ff:

| correction while locked | result |
|---|---|
| residual sampled at a ramp's quarters (size) and middles (phase) | size grew past the need, phase corrections of the wrong sign; LOCK lost at ss |
| residual at the middle and end of each ramp | LOCK lost at ss and ff through coarse runs while locked |
| re-timing at the turning points of count and segment together | size grew without bound (the sum's swing includes the phase error) |
| count, kick and segment summed over each ramp's halves (kept) | LOCK held at every plant and in the frequency-change cases; size 1-3 units and tops 4-15 clocks off; ripple within 0.2 mV of the loop law's |

With the segment right (seen at tt once the size had walked to 7 units), VOUT
stayed within 800-802 mV for a period: burst mode can buy the stretch row, but
the corrections do not get there yet. Open (pending `nlsc_gain`).

## Window comparator at the crossings
`make crossings` (commit 908d575, 2026-12-24, schematic; table in
doc/crossings.md) ran the `cmp` bench once at each crossing without
mismatch. It misses rows at five of the seven:

| crossing | figure | value | row |
|---|---|---|---|
| ss, 125 C, VIN 0.95 V | resolve_ns, ready_margin_ns | 13.7 ns, −8.68 ns | cmp_resolve ≤ 5 ns, cmp_ready ≥ 1 ns |
| ff, 125 C, VIN 0.95 V | offset_mv, tap_kick_mv, icmp_ua | −10.9 mV, 1.07 mV, 35.6 µA | cmp_offset's 1 mV (a sigma row, applied to the offset without mismatch), cmp_kick ≤ 1 mV, cmp_iq ≤ 30 µA (stated at tt, 1.1 V) |
| ff, 125 C, VIN 1.32 V | resolve_ns, ready_margin_ns, tap_kick_mv, icmp_ua | 11.1 ns, −6.13 ns, 1.01 mV, 43.7 µA | as above |
| tt, bcs passives | icmp_ua | 30.3 µA | cmp_iq ≤ 30 µA |
| tt, VIN 1.32 V, VDIG 1.08 V | icmp_ua | 35.1 µA | cmp_iq ≤ 30 µA (stated at 1.1 V) |

The same run measured the upper half with `benches/cmp_probe.sp` (in
benches/crossings.toml, no row): the preamplifier's DC gain and the input
pair's drain-to-source voltage at the tap with the clock stopped, and the
decisions over a VOUT staircase about the tap, three clocks a step. The probe
also ran once at the three corners (`signoff sim benches/crossings.toml
cmp_probe --corner tt|slow|fast --samples 0`, same commit):

| condition | pre_gain | pair_vds_mv | trip between (mV from the tap) | steps with OUTP and OUTN low together |
|---|---|---|---|---|
| tt, 25 C, 1.1 V | 7.03 | 180 | −0.5 and +0.5 | 1 of 11 |
| slow (ss, −40 C, 0.95 V) | 8.28 | 132 | −0.5 and +0.5 | 0 |
| fast (ff, −40 C, 1.32 V) | 9.37 | 399 | −0.5 and +0.5 | 1 |
| tt, 25 C, 0.95 V (VDIG 1.32 V) | 1.73 | 44.7 | +0.5 and +1.5 | 1 |
| ss, 125 C, 0.95 V | 0.53 | 28.9 | +0.5 and +1.5 | 3 |
| ff, 125 C, 0.95 V | 0.12 | 12.3 | +6 and +10 | 11 |
| ff, 125 C, 1.32 V | 5.79 | 266 | −0.5 and +0.5 | 3 |

Three causes, each seen in those runs and in plain ngspice runs of the `cmp`
deck as signoff wrote it for the crossing (build/crossings/CROSSING/vdig/spec/
cmp/*/run.sp with the first transient left out, vbase at the bench's vtrip and
the latch nodes saved; scratch runs, not committed).

**The preamplifier's input pair leaves saturation at VIN 0.95 V.** The load
drop is set by VREF through the resistor ratio, 0.34-0.40 V at every condition
(load_drop_v), and does not shrink with VIN, while at VIN 0.95 V the pair's
common source sits at 0.53-0.55 V with 0.8 V on its gates. At VIN 0.95 V that leaves the
drains 12-45 mV above the common source: the pair is in its linear region and
the gain falls from 7 to 1.7 (tt, 25 C), 0.53 (ss, 125 C) and 0.12 (ff,
125 C). Cold, the higher threshold puts the common source at 0.47 V, 132 mV
below the drains, which is why the slow corner meets its rows. The latch then
decides on its own offset: at ss, 125 C the trip lies 0.5-1.5 mV above the
tap, and the bench's ±1 mV steps reach the latch as +0.38 and −0.47 mV
(dp − dn 50 ps before the edges), too little to beat it, so both steps read
"below"; at ff, 125 C, 0.95 V the trip lies 6-10 mV above the tap.

**HI pulses when the latch starts from a small difference.** Op and on then
fall together below VIN/2 before they part (ss, 125 C: both near 0.44 V of
0.95 V 1 ns after CLK falls; ff, 125 C, 1.32 V: 0.57 and 0.61 V of 1.32 V at
0.75 ns), both output buffers switch, OUTP and OUTN are low together, and the
NAND latch drives HI and its complement high until the losing side recovers,
for 0.4-1.5 ns. The bench takes HI's first crossings as decisions:
- ss, 125 C: HI pulsed from 142.26 to 143.73 ns, printed as an "above"
  decision 2.21 ns after the 140 ns edge and a "below" decision 13.7 ns after
  the 130 ns edge. No "above" decision came: the 13.7 ns is not a late
  decision but a wrong one and a pulse.
- ff, 125 C, 0.95 V: the ramp's first HI rise came 1.2 ns after the third CLK
  fall (31.2 ns) with VOUT at the ramp's start, 0.7912 V: the −10.9 mV is
  that pulse; the probe reads "below" up to 6 mV above the tap, with both
  outputs low at every step.
- ff, 125 C, 1.32 V: HI pulsed from 140.75 to 141.18 ns, printed as 11.1 ns.
The probe's both_low_levels counts the steps with such a pulse; they come at
the nominal corners too at ±0.5 mV, so the pulse is the latch's, and VIN
0.95 V hot only makes every input small. The controller captures 5 ns after
the fall, after the pulses seen here end; the bench's figures do not.

**At ff, 125 C, 1.32 V the tap moves with the decisions.** The preamplifier
has its gain there (5.8) and the staircase trips within ±0.5 mV. At each
evaluation the falling latch tail pulls dp and dn down together by 0.27 V
(the latch pair's gate charge, by hand estimate), and dn passes that through
XM2's overlap to VREF_H, which falls by about 1.6 mV within 0.5 ns and
recovers through the ladder's 20 kΩ and 3.5 pF (70 ns), so its mean depends on
the recent decisions. Under the bench's alternating ±1 mV, VREF_H stood
0.6 mV above its start before each edge, and the "above" step was 0.07 mV
below it: the comparator read "below" after a HI pulse. The kick row misses
there by 1% (1.01 mV) and at 0.95 V by 7% (1.07 mV).

**Current.** With the clock stopped both halves draw 13.2 µA at tt and
14.4 µA with bcs passives (the tails follow VREF over the 480 kΩ bias
resistor, about 9% lower there); the rest of icmp_ua, the latches' switching, is
15.7-15.9 µA at 1.1 V and 21.8 µA at tt, 1.32 V (plain ngspice operating
points of the same decks with the clock held high; scratch). The 30 µA row
had 3% of margin at tt, which the bcs resistors take.

Fixes, not made here (circuits unchanged), with the figures expected:
- Preamplifier loads on VDIG (1.08-1.32 V, present whenever the POR has
  released) in place of VIN: the drains then sit at least 0.71 V at 0.95 V
  VIN, as they do at VIN 1.1-1.32 V now. Expected pre_gain about 4.8 at ss,
  125 C (the probe's DC at ss, 125 C with the drains at VIN 1.1 V gave 4.83 and
  137 mV, scratch) and 5.8 at ff, 125 C, 0.95 V (as at 1.32 V), a trip within
  ±0.5 mV, and a resolve near the slow corner's 2.2 ns. It moves about 13 µA
  of tail current from VIN to VDIG, which the VIN-only Iq row would no longer
  see: the datasheet must state it, and a block's supply is an architecture
  change that a reviewer reads first. No fix that keeps the loads on VIN and a
  gain near 7 was found: 0.95 V leaves 0.40 V for the drop and the pair's VDS.
- Skewed first output inverters (XM11-XM14: NMOS wider, PMOS narrower) so that
  they switch near 0.3 × VIN, below the latch's common-mode dip (0.42-0.47 ×
  VIN seen here): expected both_low_levels 0 at every crossing and no HI
  pulse, for a slower output edge of a few tens of picoseconds.
- Bias resistor 480 to 510 kΩ: tails 6% lower, icmp_ua about 29.5 µA with bcs
  passives and 28.2 µA at tt, with the loads raised by the same ratio to keep
  the drop (the preamplifier's time constant then 6% longer).
- The tap's kick and its memory: not worked out. A larger tap capacitor
  lowers the kick in proportion but slows the soft start (settle_us is
  1.39 µs at ss, 125 C against the ladder's 1.5 µs budget).
Open: pending rows crossing_cmp_ss125, crossing_cmp_ff125_095,
crossing_cmp_ff125_132, crossing_cmp_tt_bcs, crossing_cmp_tt_132_108.

## The whole sign-off run over its CPU budget
The budget is 45 minutes of wall time on 8 cores, about 21,600 CPU-s. The
clean-clone CI of commit 8e11c85 spent 42,151 CPU-s on the tinrail run
(5334 s of wall time). The locked rows ask for 51 top-level runs (regulation
36 of 1.6 us, start-up 6 of 2.8 us, ripple 3 of 6.5 us, load step 3 of
2.85 us, dropout 2 of 2 us, iq 1 of 1.8 us): 108 simulated us, which at the
300-450 CPU-s per us that these decks cost with eight runs sharing the machine
is 32,000-49,000 CPU-s before any block bench. Attempts:

| attempt | effect | run |
|---|---|---|
| simulator settings (gear, reltol 1e-3, KLU, chgtol 5e-16; the looser sets stopped with "timestep too small") | 205-273 CPU-s per us alone, the cheapest setting that ran every deck to its end | tool notes' table; `make sim-cost` |
| one-inverter gate buffers in place of three | 1030 to about 170 CPU-s per us | tool notes' table |
| cmp bench's offset ramp at a 0.5 ns step limit in place of 20 ps | the seven tt runs of the bench in 169 s of wall time against 346 s | `signoff sim ... cmp --corner tt --samples 5`, 2026-12-24 |
| `trtol` 15 and 30 in the simulator options | no effect: 31,432 accepted and 11,018 rejected timepoints in both, the same as CI's run with the landed options, since ngspice sets trtol to 1 once XSPICE devices (the d_cosim controller, its bridges) are in the netlist | `signoff sim` of a copy of signoff/tinrail.toml with the option added, regulation at tt, 10 mA, VIN 1.0 V, sample 1, commit c9c39d5, 2026-12-24 (669 and 653 CPU-s against 577 in CI, on a busier machine) |

The clean-clone CI of commit b61b35e (the same 51 top-level runs, figures
equal to fe53ae6's) took 7972 s for the whole .ci/run, past the 120-minute
stop, at 454 CPU-s per simulated us against 324: the machine also ran a
model-bench transistor run and a one-core review for the run's first 25
minutes, which does not account for 40% over two hours; cause not found.
Block runs of a candidate on this machine with more ngspice jobs than cores
hit the benches' wall-clock time-outs (60 min for a ripple run of about
36 CPU-min), so validation runs must keep the jobs at or below the cores.

The clean-clone CI of commit 27803c3, with nothing else running on the
machine, spent 309 CPU-s per simulated us on the same 51 runs (the comparator
changed, the decks did not): 38,606 CPU-s and 5256 s of wall time, the whole
.ci/run 5482 s. Its dropout and load-step runs took 598-779 CPU-s where the
CI of b61b35e took 954-1139 s for the same decks, so the 40% lay in the
machine's load, not in the decks. Expected 35,000-39,000 CPU-s and about 80 min
from the fe53ae6 figures; met. In the CI of b61b35e signoff started the runs in
the order of the rows, the locked file's first, and vdig_late's two runs, last
in signoff/tinrail.toml, began 6480 s in and ended the run alone 1000 s later;
with its rows first among the project's they began 4008 s in, and its fast run
still ended the run 6 min after every other (the locked rows' 51 runs come
before it, whatever the project's order).

The budget needs about half the present CPU-s per simulated us; the
regulation runs cannot be shorter while the light-load limit cycle takes up to
about 1.6 us (pending `vout_mean`). Open (pending `cpu_budget`), with the table of
`make cost-table` in the README.

## Regulation at 10 mA, VIN 1.0 V: VOUT 12.7 mV below 0.8 V
The regulation deck at tt, 10 mA, VIN 1.0 V (schematic, commit f6a11dd, HI,
LO, VREF_L and VREF_H saved) held VOUT flat at 787.3 mV from 1.0 to 1.6 µs
while VREF_L stood at 796.8-797.0 mV and LO stayed low, which read as the
lower comparator missing a 9.5 mV overdrive.

Block runs first: `benches/cmp_probe.sp` now also measures the lower half
against VREF_L (lo_* figures). `signoff sim benches/crossings.toml cmp_probe
--corner tt --samples 0 --at vdd=1.0,0.95 --at vdig=1.2` (commit 2cd7b1c, the
comparator of f6a11dd, schematic), expected at 1.0 V a gain near 5 and a trip
within ±0.5 mV, at 0.95 V the upper half's 1.7 and a trip above the tap:

| VIN | half | pre_gain | pair_vds_mv | trip between (mV from the tap) |
|---|---|---|---|---|
| 1.0 V | upper | 4.79 | 85 | −0.5 and +0.5 |
| 1.0 V | lower | 5.19 | 91 | −0.5 and +0.5 |
| 0.95 V | upper | 1.73 | 45 | +0.5 and +1.5 |
| 0.95 V | lower | 2.02 | 49 | +0.5 and +1.5 |

At 1.0 V the lower half decides right from 0.5 mV, so a 9.5 mV miss is not
the comparator's. Cause, from one top-level run: the comparators sense the
macro's VOUT port, which the benches' board (`benches/board.sp`) joins to the
package pin through RSTRAP, 1 Ω, and the load sits on the pin. At 10 mA the
port is 10 mV above the pin. Plain ngspice of the regulation deck as `signoff
sim signoff/tinrail.toml regulation --corner tt --samples 0 --at iload=10e-3
--at vdd=1.0` wrote it (commit 2cd7b1c, schematic, with vout_core, vin_core,
HI, LO, VREF_L and VREF_H added to .save; scratch, 455 s of transient time),
means over 0.1 µs:

| from | VOUT (pin) | VOUT port | VREF_L | port − VREF_L | LO high | VIN at the macro |
|---|---|---|---|---|---|---|
| 0.8 µs | 787.37 mV | 797.44 mV | 797.38 mV | +0.06 mV | 62% | 988.9 mV |
| 1.0 µs | 787.68 | 797.67 | 797.10 | +0.57 | 0% | 989.0 |
| 1.2 µs | 787.38 | 797.38 | 796.98 | +0.40 | 3% | 989.0 |
| 1.5 µs | 787.30 | 797.30 | 796.91 | +0.39 | 4% | 989.0 |

The port sits 0.4-0.6 mV above VREF_L, inside the window, and the comparators
read it so; the array's current at a fixed count balances the load there
(the switches are resistive), so the loop holds. The pin is the strap's
10.0 mV lower. No comparator change moves this: the mean at the pin at 10 mA
is the port's, which the loop keeps within the 6 mV window, less 10 mV.
Open (pending `vout_sense`): the architecture's budget for the mean VOUT
(ladder, offsets, kick, limit-cycle asymmetry, about 10 mV) has no line for
the strap; either VOUT is sensed at the pin (a sense line from
the package pin to the comparators: a change to the macro's ports and the
benches, for a reviewer first) or the strap's I·R (10 mV at 10 mA with 1 Ω)
is budgeted. The locked mean row (0.775-0.825 V) holds at 787 mV.

## Level shifters in the loop: LOCK lost at slow
One `level_up` each for HI, LO and RST_N between the window comparators and
the controller (branch of commit 263cd0c) kept every single-run figure of its
own checks: cmp_ready 2.35 ns at slow, start-up at tt and slow within 0.01 us
and 0.01 mV of the runs without it, the load step at tt within 0.08 mV. The
whole sign-off run of commit 3110c37 (clean-clone CI, 2026-12-24, schematic),
stopped after its first 28 top-level runs to leave time for a run without the
shifters, then gave: ripple 7.41 mV at tt (LOCK at 2.36 us) and 6.75 mV at
fast (LOCK at 2.35 us, N = 5), but at slow LOCK rose at 2.50 us and fell
again at 4.29 us, so the ripple row had no figure; load step undershoot
35.08 (tt), 46.84 (slow), 30.03 mV (fast), overshoot at most 11.17 mV; dropout
0.7875 V (-40 C) and 0.7885 V (125 C); the 20 regulation runs that ended gave
the same pattern as before (no mean in 7 runs at 0.2 mA). The shift moves one
near-threshold decision in a run (the load-step reruns of the level-shifter
work parted at one decision with VOUT a few uV apart), and from there the
decision sequence differs; at slow the locked segment did not survive the new
sequence. Burst mode at slow had lost LOCK in the same way in the CI run of
f0ea4be. Cause in the burst corrections (pending `nlsc_gain`,
`nlsc_resync`), not in the shifter; the shifter is held back until burst mode
holds LOCK at slow with it (pending `level_shift`).

## Locked load fall at tt: burst mode never locked at 6 mA
`make fall-tt` (commit f6a11dd, the top level of the CI run of fe53ae6,
schematic, 2026-12-24, one run): LOCK stayed low over the 5 us at 6 mA, so
the case of the fall while locked did not run (the measure says so and prints
no figure). VOUT, read from the run's waves, rose to 863 mV after the fall to
0.2 mA at 5.0-5.1 us and was back within 25 mV of 0.8 V about 1 us later. At
6 mA the ripple spans fewer turning points of the count than learning needs,
as on the controller bench's plant at ss and tt (README, `make fall-tt` row).
Open (pending `fall_tt`, `load_release`).

## Preamplifier headroom at VIN 0.95 V: the load drop
The cause found at the crossings (above) holds at tt too: with a 0.37 V load
drop the input pair keeps 45 mV of VDS at VIN 0.95 V, gain 1.7, and both
halves trip between +0.5 and +1.5 mV (table in the section before). The drop
is a resistor ratio to VREF and does not shrink with VIN, and the pair's
common source is 0.8 V less its VGS (0.53-0.55 V at tt, 0.47 V at ss,
−40 °C, 0.58-0.62 V at ff, 125 °C once saturated), so at 0.95 V the drop and
the pair's VDS share 0.40 V at tt. Attempts, each on the schematic with the
probe (`signoff sim benches/crossings.toml cmp_probe ...`) and the cmp rows
(`signoff sim signoff/tinrail.toml cmp ...`), paired seeds 1-8 at tt:

| attempt | pair | load | drop at tt | gain at 0.95 V, tt | offset sigma, seeds 1-8 | icmp_ua at tt | result |
|---|---|---|---|---|---|---|---|
| landed | W/L 16 (32/2 µm) | 440 sq | 0.37 V | 1.73 | 0.68 mV | 28.99 | trips +0.5..+1.5 mV at 0.95 V |
| 1 | W/L 4 (16/4 µm) | 312 sq | 0.27 V | 4.44 | 1.27 mV (30 seeds: 1.25) | 30.33 | cmp_offset and cmp_iq missed |
| 2 | W/L 16 | 312 sq | 0.27 V | 5.43 | 1.12 mV | 30.28 | cmp_offset and cmp_iq missed |
| 3 | W/L 16 | 380 sq | 0.33 V | 4.17 | 0.80 mV (30 seeds: 0.82) | 29.52 | cmp_kick missed: 1.10 mV at fast |
| 4 (kept) | W/L 9 (24/2.7 µm) | 380 sq | 0.33 V | 4.84 | (30 seeds: 0.84 mV) | 29.49 | all cmp rows met |

Attempt 1 lowered the common source by 40 mV (W/L 4 at the same 64 µm²) and
the drop by 0.1 V: gain 5.3-5.7 at slow and fast over VIN 0.95-1.32 V, trips
within ±0.5 mV for both halves there, but at ff, 125 °C, 0.95 V still gain
1.5 and a trip at +0.5..+1.5 mV (with a 0.21 V drop, 250 squares: 2.3 there
and the same trip, 3.7 at tt), and the
cmp rows (`signoff sim signoff/tinrail.toml cmp --out ... -j 3`, all
corners) missed cmp_iq (30.33 µA against 30) and cmp_offset (sigma 1.25 mV
against 1 over 30 seeds; the lower half's offset_lo_mv spread 1.63 mV).
Attempt 2 kept the pair and gave the same drop: gain 5.4-6.0 at tt over VIN
0.95-1.32 V, 2.9 at ss, 125 °C, 0.95 V (trip within ±0.5 mV) and 0.85 at ff,
125 °C, 0.95 V (trip +1.5..+3 mV, the common source at 0.62 V); sigma
1.12 mV over seeds 1-8, where the landed comparator gave 0.68 mV, and
30.28 µA. The gain fell
only from 7 to about 6 at 1.1 V, so the offset did not follow the gain: dp and
dn, the latch pair's gates, sat 0.1 V higher at every VIN, and the latch pair
decided with more overdrive and less of the preamplifier's integration. The
same 0.1 V raised the latches' VIN current by 1.3 µA (more channel charge at
each decision; not separated further). A fixed drop cannot give both: the
offset wants dp and dn where they were at 1.1 V (0.73 V) and the headroom at
0.95 V wants them at 0.69 V or higher, so the drop should shrink with VIN.
Loads that do (a VIN-dependent tail from a VIN resistor) widen the drop hot at
ff, where VGS falls, and were not built.

Attempt 3 took the drop half-way, 0.33 V (380 squares), with the landed
pair: all-corner cmp run (`signoff sim signoff/tinrail.toml cmp --out ...
-j 2`, schematic): resolve 2.24 ns at slow, ready 2.76 ns, icmp_ua 29.52 µA,
offset sigma 0.817 mV (30 seeds), offset_lo_mv 0.31-0.69 mV, but cmp_kick
1.10 mV at fast against 1 mV (landed 0.99): the kick grows as dp and dn rise
(tt: 0.66 mV at W 32 µm and 0.33 V, 0.73 at W 32 µm and 0.27 V, 0.50 at W
16 µm and 0.27 V, so about two thirds of it scales with the pair's W).

Kept (attempt 4): the pair at W 24 µm, L 2.7 µm (65 µm², W/L 9) and 380-square
loads. Expected: kick at fast 1.10 × (1 − 0.25 × 2/3) ≈ 0.92 mV, a common
source about 20 mV lower, offset sigma near 0.85 mV. Runs (schematic, all
`signoff sim`, on the working tree that became the commit below):
- `signoff/tinrail.toml cmp --corner fast --samples 0`: tap_kick_mv 0.913.
- `signoff/tinrail.toml cmp --out /tmp/cmp3_all -j 3` (all corners, 30 seeds):
  cmp_resolve 2.21 ns at slow (≤ 5; landed 2.26), cmp_iq 29.49 µA (≤ 30;
  landed 28.99), cmp_offset sigma 0.836 mV (≤ 1; landed 0.71), cmp_kick
  0.31-0.91 mV (≤ 1; landed 0.33-0.99), cmp_ready 2.79 ns (≥ 1; landed
  2.74), cmp_offset_lo 0.16-0.54 mV at tt, slow and fast, VIN 0.95 and 1.0 V
  (|x| ≤ 2).
- `benches/crossings.toml cmp_probe --samples 0`, upper / lower half:

| condition | pre_gain | pair_vds_mv | trip between (mV), upper | lower |
|---|---|---|---|---|
| tt, 0.95 V (VDIG 1.32 V) | 4.84 / 5.12 | 102 | −0.5, +0.5 | −0.5, +0.5 |
| tt, 1.1 V | 6.07 / 6.07 | 246 | −0.5, +0.5 | −0.5, +0.5 |
| tt, 1.32 V | 6.39 / 6.40 | 458 | −0.5, +0.5 | −0.5, +0.5 |
| slow, 0.95 V | 7.08 / 7.08 | 188 | −0.5, +0.5 | −0.5, +0.5 |
| slow, 1.32 V | 7.80 / 7.80 | 548 | −0.5, +0.5 | −0.5, +0.5 |
| fast, 0.95 V | 6.99 / 7.11 | 104 | +0.5, +1.5 | −0.5, +0.5 |
| fast, 1.32 V | 7.92 / 7.93 | 463 | −0.5, +0.5 | −0.5, +0.5 |
| ss, 125 C, 0.95 V | 1.78 / 1.95 | 73 | −0.5, +0.5 | −0.5, +0.5 |
| ff, 125 C, 0.95 V | 0.43 / 0.48 | 33 | +1.5, +3 | +1.5, +3 |

The preamplifier's offset without mismatch stays within 1 µV, so the
starved-tail device stays off. At fast, 0.95 V the upper half read "below"
at +0.5 mV although its gain is 7 (the cmp bench there: offset_mv 0.49 mV,
both ±1 mV decisions right); not traced. At ff, 125 °C, 0.95 V the pair is
still out of saturation (the common source near 0.6 V) and both halves trip
1.5-3 mV above their taps: no drop on VIN loads gives that corner both its
VDS and the offset row's gain (pending crossing_cmp_ff125_095).

Top level with the kept comparator (`signoff sim signoff/tinrail.toml
regulation --corner tt|slow --samples 0 --at iload=10e-3 --at vdd=1.0`,
schematic): vout_mean_v 0.78731 V at tt and 0.78752 V at slow, p-p 0.039 and
0.27 mV, expected 10 mV below the VOUT port, which sits inside the window
(previous section): not within 3 mV of 0.8 V, by the strap (pending
`vout_sense`). The runs with the attempt-3 comparator gave 0.78843 V at tt.

## Controller's one-clock path at slow: 17 to 130 ns against 10 ns
The RTL changes below were made and run on the controller bench only; no
transistor bench has run them, so the landed controller is still that of
commit c9c39d5 (worst slack -127.7 ns at slow by this check), and the
changes wait for the ripple runs at every corner and a reviewer's reading.
The check itself (`flow/sta_check.sh`) is held back with them.
The controller computes its next state for each of the three decisions in one
clock, and HI and LO select one at the capturing edge. Synthesised with yosys
onto the slow corner's cells (1.08 V, 125 C) and timed with OpenSTA at 100 MHz
with a 5% derate and HI and LO 3 ns after CLK falls (`flow/sta_check.sh slow`,
abc with buffering and sizing, no placement or wires; figures below from runs
on 2026-12-24), the worst setup slack was -127.7 ns at commit c9c39d5: the
reload's divider (the excursion mean, a 22-bit sum over its clock count), the
burst corrections' two dividers by the ramp's length, the loop law, burst mode,
the fine count's handover and the thermometer decode lay in one path. HI and
LO reached a flip-flop with -1.10 ns of slack, since synthesis folded the
select into the next-state logic.

Fixes so far, each with the latency it adds:

| change | latency added | slow setup slack after it |
|---|---|---|
| excursion mean divided two clocks ahead, from the sum and count that fix it (exact: same quotient) | none | not timed alone |
| segment size: the clipped quotient enters only through comparisons, made on products of the length and the bound | none | not timed alone |
| ramp mean by a serial divider, 7 bits a clock, then the lag and the re-timing of the running ramp | 7 clocks on the phase correction | -31.1 ns with the three, HI/LO -1.31 ns (RTL of commit 3b57e55 with the select flattened into the rest) |
| HI and LO select the next state in a block of its own (`ctrl_pick`) | none | -30.2 ns (commit 3b57e55); HI/LO +0.05 ns |
| burst mode reads the loop law's change of the count a clock late | 1 clock on the slew-rate detector and the turning-point tracker | -17.1 ns (RTL of commit 0a3704f); HI/LO +0.05 ns |
| burst mode takes its segment, base and the kick a clock late too, and LEAD counts the clock (11) | none beyond the clock above | -17.0 ns (commit 2490a1e); HI/LO +0.04 ns |

At the fast cells (1.32 V, -40 C, `flow/sta_check.sh fast`) the worst setup
slack went from -49.3 ns (commit c9c39d5) to -1.75 ns (commit 0a3704f) and
-1.72 ns (commit 2490a1e), and HI/LO's from +0.63 to +1.19 and +1.18 ns. The
reset's release shows -15.4 ns (slow) and -1.48 ns (fast) of recovery at
2490a1e (-9.8 ns and +1.05 ns at c9c39d5, with fewer flip-flops): its net
drives every flip-flop unbuffered, since the check has no repair step. With HI
and LO 5 ns after CLK falls instead of 3, no time is left before the capturing
edge, and HI/LO's slack at slow is -1.95 ns (the netlist of 0a3704f, OpenSTA
alone).

Controller bench (`make ctrl-bench`, one run of each RTL):

| RTL | checks passed ss/tt/ff | burst mode's ripple ss/tt/ff (BURST_EN = 0: 7.43/7.26/7.18 mV) |
|---|---|---|
| commit c9c39d5 | 75/74/76 | 7.36/7.40/7.12 mV |
| commit 3b57e55 (dividers out, select apart) | 75/74/76, the same checks | 7.17/7.27/7.01 mV |
| commit 0a3704f (burst mode reads a clock late) | 75/74/76; at ff ff_ripple_pp, listed, misses and ff_ripple_stop, listed, passes | 7.20/7.67/7.41 mV |
| 0a3704f with LEAD 11 (not kept) | 75/73/76; tt_ripple_stop, listed, misses | 6.96/7.37/7.62 mV |
| 0a3704f with LEAD 9 (not kept) | 75/72/76, tt_ripple_no_flag failed | 7.36/7.38/7.57 mV |
| commit 2490a1e (the sum of one clock, LEAD 11) | 76/74/77; ss_ripple_stop, ff_ripple_stop and ff_ripple_1_to_0.96MHz, listed, pass, ff_ripple_pp, listed, misses | 6.89/7.34/7.62 mV |

Reading the loop law a clock late cost burst mode 0.3-0.4 mV at tt and ff
while the segment and the kick were still read at once; taking those a clock
late as well, so that the tracked sum is one of a clock, and counting that
clock in LEAD gave back tt and ss, but ff's ripple with burst mode stays
0.5 mV above c9c39d5's and 0.44 mV above BURST_EN = 0 (pending `nlsc_gain`).

In one run with every block kept apart (no flattening, commit 3b57e55, worst
slack -35.6 ns), the path split as the loop law's change of the count 15 ns,
burst mode 14 ns, the fine count's handover 6 ns and the decode 8 ns; reading
the loop law a clock late took burst mode out of it. What is left is the loop
law's own chain, the handover and the decode behind it. Registering HI and
LO, or the decode, adds a clock between a decision and the array, which
overshot 40-120 mV (above, coarse runs). Open (pending `ctrl_timing`).

## Model: the unit law 22 % off its DC points at slow
The first fit of the switch unit's law (model/model_bench.py) took every point of
the unit's DC run within VIN +-0.1 V of the corner's VIN and VSD 0.05-0.45 V. At
tt it held within 5.2 % (fine) and 4.6 % (coarse), but at slow, VIN 0.95 V, the
span reached VOUT 0.4 V at VIN 0.85 V, near saturation, where the triode law with
mobility reduction does not hold: 22.0 % off (fine), and the bench stopped on its
10 % bound (`signoff sim ... model_params --corner slow`, commit 2e7540a).

Fix: the fit takes VOUT 0.65-0.95 V, about the regulated 0.8 V, where the model
works: 1.4/1.2 % (tt), 2.3/1.7 % (slow), 1.1/1.1 % (fast), fine/coarse (`make
model-params`, commit 73443bb). The tt figures moved with it (fine unit K
0.882 to 0.894 mA/V^2, VT 0.542 to 0.548 V), and with them the model's ripple
condition: LOCK 2.31 to 2.84 us, VOUT p-p 6.77 to 6.69 mV (`make sim`). The
model bench's one transistor run at tt (commit 2e7540a) ran with the first fit.

## Controller timing in the stock flow
The stock OpenROAD flow (flow/run.sh, first run, 2026-12-24) synthesised the
controller to 98,442 cells, 1.52 mm2 of cells: each of the three decisions'
next states is built in full (g_decision in rtl/tinrail_ctrl.sv), and each
holds the excursion mean's divider (rtl/ctrl_loop.sv) and the burst
corrections' dividers (rtl/ctrl_burst.sv). After global routing
the worst setup slack was -169.03 ns at slow against the 10 ns clock (clock
minimum period 179.03 ns, 623 failing endpoints); no hold path failed. Cause:
the same one-clock path that pending `ctrl_timing` names, with dividers in
it. Fix: not made; it is an architecture change (the dividers over several
clocks, or one next state computed after the decision), which goes through a
design review first. Open in `signoff/pending` (flow_setup_slow,
flow_setup_fast).

## Model at slow: LOCK never rose
`signoff sim benches/model.toml model --corner slow,fast` (commit aea4e30,
2026-12-24) ran the model with the slow corner's parameters from the block
runs (fine unit K 0.774 mA/V^2, VT 0.602 V, resolve 1.38 ns, offset 0.26 mV):
burst mode never locked in the 6.5 us run, so the model had no ripple
figure and the bench stopped there (the transistors lock at 2.40 us at
slow). At fast the same bench met model_ripple (0.818 mV). The model's LOCK
is known to move with small changes (its LOCK time moved 0.5 us with the
unit law's fit, and in the sweeps 20, 65 and 80 mV of ripple never locked).
Not traced: what differs between the model and the transistors at slow, for
example the comparators' decision delay or the gate buffers' delays, in the
count's turning points that learning times. Open (pending `model_ripple`).

## Light-load means: the limit cycle outlasts the run
In the CI of commit 27803c3, 12 of the 36 regulation runs printed no mean, 11
of them at 0.2 mA. Expected from the plant: one fine unit (0.04-0.1 mA at VSD
0.3 V over the corners, array bench) on 4.7 nF moves VOUT by 9-21 mV/us, and
the loop steps one unit at a time, so VOUT crosses the 6 mV window in 0.3-0.7 us
and a whole cycle takes about 0.6-1.5 us; two whole cycles after a recovery of about 0.5-1 us need 3-4
us, against the run's 1.6 us. Two faults: the measure took the middle level
of the cycles over the whole time after the recovery, which at light load
includes the release dip (-11 to -15 mV, inside the 15 mV recovery band), so a
run cycling every 0.1 us at tt, 0.2 mA, 1.32 V, sample 1 printed no mean; and
the runs are too short.

Fix (commit e308fe0, not in CI): the middle level from the second half of the
time after the recovery (a test with a 0.1 us cycle after a -12 mV dip, which
the old measure fails), and the 0.2 mA runs at 4.4 us. On the CI's own waves
the new middle gives that one run its mean (5 cycles, 0.7989 V). The 18
light-load runs at 4.4 us (`signoff sim signoff/tinrail.toml regulation
--corner tt|slow|fast --at iload=0.2e-3 -j 6`, schematic, 2026-12-24): 17
printed a mean, 0.7959-0.8022 V, p-p 0.05-10.05 mV; at tt and slow every run
had its two cycles by 3.6 us (the same waves cut short); fast, VIN 1.0 V,
sample 3 cycles every 2.4 us (-4 to +4.5 mV) and needs about 6 us. Each 4.4 us
run cost about 1000 CPU-s, so the 18 runs add 15,000-20,000 CPU-s, which
takes the sign-off run past CI's 120-minute stop: not landed (pending
vout_mean, cpu_budget). The 10 mA run at slow, 1.32 V, sample 1 is still
recovering at 1.6 us (0.3 mV per 100 ns).


## Ripple with mismatch: LOCK lost at tt, seed 3
`make ripple-mismatch`'s runs (commit b34efd0, schematic, 2026-12-24) put the
ripple after lock between 2.2 and 9.5 mV over 5 seeds at tt and fast, within
the 12 mV row, but at tt with seed 3 LOCK rose at 2.48 us and fell again at
4.31 us, so the run has no ripple figure. Expected beforehand: figures near
the runs without mismatch (7.3-7.4 mV), since the offset sigma is 0.84 mV
against a 6 mV window; the spread shows that the segment's cancellation
depends on where the offsets put the window. Cause of the loss not traced;
no fix yet (pending ripple_mismatch).

## Burst mode costs ripple at slow with the mended comparator
With the earlier comparator burst mode bought 0.21-0.33 mV at every corner.
With the comparator of commit 27803c3 it gives 7.28/7.69/7.37 mV (tt/slow/fast,
its CI) against 7.63/7.47/7.53 mV with BURST_EN = 0 over the same spans
(`signoff sim signoff/tinrail.toml ripple --at burst=0`, commit b34efd0,
schematic): 0.35 and 0.16 mV less at tt and fast, 0.21 mV more at slow.
Expected beforehand: the comparator's offsets at 1.1 V moved by a fraction of
a millivolt, so about the earlier gain at every corner. Cause at slow not
traced (the segment's size there is N = 8, as at tt); the ripple with
mismatch (section above) shows how strongly the gain depends on the offsets.
No fix yet (pending nlsc_gain).

