# Design failures

Each note gives what failed, its cause and its fix. Open failures stand in
`signoff/pending` with their figures.

## Top-level runs stopped with "timestep too small"
The first cut's top-level runs stopped after 0.9-5 µs under looser solver
settings, and cost about 1000 CPU-s per simulated µs under the tight ones. The
stop is a Newton divergence in the StrongARM regeneration about 0.5 ns after
CLK falls: the default charge tolerance (1e-14 C) is 5-10 times the charge on
the latch nodes, so the step control ignored them, and the kit's PSP103 runs
through OSDI, whose retries start from the diverged iterate. Fix: `chgtol`
of 5e-16 C with gear integration, reltol 1e-3 and KLU, and one-inverter gate
buffers, which halve the array's device count. The 8 µs ripple runs reached
their end at tt, slow and fast (README, simulation cost).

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
top-level bench now starts with RST_N low and the latches cleared; the POR
delay capacitor is part charged, so the controller is released about 50 ns
into the run and the soft start runs as on silicon. The overshoot after a
coarse run from count 0 is still open (pending `startup_overshoot`).

## Comparators over the quiescent-current budget
The two window comparators draw 57-69 µA from VIN against 60 µA for the whole
macro. Each decision moves the input pair's channel charge (15 µm² of gate at
about 0.4 V overdrive) and the kick-cancelling dummies are switched from VIN
every clock. Open (pending `iq`).

## Burst mode gives no gain and does not lock at slow
At slow the input ripple moves the array current by about 4 fine units each
half period, more than one integral step per window excursion can follow, so
the count never shows turning points that the learning accepts and LOCK never
rises. The slew-rate detector cannot raise its flag (it drops the last clock
of each interval and K equals the reachable maximum) and learning times from
the moment it starts. Open (pending `ripple`).
