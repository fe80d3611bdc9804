# Design failures

Each note gives what failed, its cause and its fix. Open failures stand in
`signoff/pending` with their figures. Figures are schematic, from `signoff sim`
or `signoff run` at the corner named.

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
controller bench runs the same start on its model plant from VOUT = 0 V, with
the latches cleared and with a clear that failed (`make ctrl-bench`,
start cases). The soft-start discharge device was weakened to 8 µA at tt
(the POR's release delay still empties the hold capacitor), so that the 40 ns
reset of the top-level benches that start near their operating point takes
0.094 V off the thresholds (ladder bench, tt) instead of emptying them.

## Upper comparator blind in one mismatch sample at VIN 1.0 V
In mismatch sample 1 at VIN 1.0 V, 10 mA, HI never rose while VOUT_core sat
29 mV above VREF_H (tt: VOUT 0.822 V; fast: 0.830 V), so the loop stayed there.
The cause is not found yet. Open (pending `vout_mean`).

## Comparators over the quiescent-current budget
The two window comparators draw most of the 68.2 µA that the macro takes from
VIN at tt and 0.2 mA, against 60 µA for the whole macro. Each decision moves
the input pair's channel charge (15 µm² of gate at about 0.4 V overdrive) and
the kick-cancelling dummies are switched from VIN every clock. Open (pending
`iq`, `cmp_iq`, `cmp_offset`, `cmp_kick`, `cmp_ready`).

The `cmp` bench prints the VIN current of both halves (`icmp_ua`) and the
margin before the capture edge (`ready_margin_ns`); figures of the first cut
are in `signoff/pending`. The 1 mV offset row needs more gate area than the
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


## Undershoot at slow
The 1 to 5 mA step dips VOUT by 119.8 mV at slow (40.8 mV at tt, 42.9 mV at
fast), with the lowest point 275 ns after the step against 66 ns at tt and
fast. Open (pending `undershoot`).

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
the first cut had locked at 3.1-4.1 µs. On the model plant LOCK comes 4.7 µs
after release at tt and 9.8 µs at ss (`make ctrl-bench`).
