Design review
=============

The plan was reviewed before design work by readers who had only the
specification and the plan, and the first landed cut was reviewed again from
its netlists, RTL and scratch simulations. Each finding below is a case that
was worked through step by step or simulated. R1-R10 are from the review of
the plan, F1-F11 from the review of the first cut, and S1-S5 from a second
reading of the plan. Where a row is still open, its figure or part stands in
``signoff/pending`` and the row says what is missing.

Severity is one of: *blocks* (a binding row fails), *margin* (eats the budget
of a binding row), *hazard* (silicon behaviour outside the rows), *flow*
(the checks cannot judge the design).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - An integral loop with one clock of delay and a step every clock
       limit-cycles with a growing amplitude (19 mV p-p at tt, 2.2 mA).
     - blocks
     - Loop law: one integral step per window excursion with a hold-off, a
       proportional kick while outside, coarse steps only after a run of
       same-side decisions. Fixed in the first cut.
     - ``make ctrl-bench`` (DC sweep 1.5-2.5 mA at three plants); ``ripple``.
   * - R2
     - A soft start that ramps the count reaches the window with 12-25 mA
       of surplus current.
     - blocks
     - The target ramps behind the ladder instead, and the loop tracks it.
       The first cut's ramp is still too fast (F10): open.
     - ``startup`` at both loads and every corner.
   * - R3
     - Uniform units move VOUT by 2 mV per clock at ff, so one step per
       crossing already uses the ripple budget.
     - blocks
     - Graded array: 48 quarter-width fine units switched first.
     - ``array`` (unit currents); ``ripple`` at fast; ``dropout``.
   * - R4
     - The input ripple spans one unit or less, so burst mode has nothing
       to learn, the 2/3-1-4/3 steps need N of 3 or more, and LOCK can rise
       at DC.
     - blocks (stretch rows)
     - Fine units, step times from an accumulator, resynchronisation at the
       count's turning points, LOCK only with a learned ripple. LOCK at DC is
       still seen (F9): open.
     - ``ripple`` prints ``lock_us``; controller-bench ripple cases.
   * - R5
     - The slew flag comes 5-12 clocks after LO, and 8-unit steps then ring
       (+63/-47 mV).
     - margin
     - Coarse mode after a run of same-side decisions, cleared by the first
       decision inside. The ring after a coarse run is S4: open.
     - ``loadstep``; controller bench, the step at each detector phase.
   * - R6
     - With 2 mV comparator offset the window spread puts about a quarter of
       parts over 12 mV.
     - blocks
     - Preamplifier input pair of 64 um2 per device; 6 mV window. The
       30-seed offset row is open: the latch adds about 1 mV behind a gain
       of 7.
     - ``cmp`` offset; mismatch samples of ``regulation``.
   * - R7
     - Each decision kicks the taps by about 4.8 mV and moves both thresholds.
     - margin
     - A continuous preamplifier in front of the latch; the dummies are
       gone (F2).
     - ``cmp`` prints ``tap_kick_mv``.
   * - R8
     - A threshold-based POR moves 20-30% with VT and never releases at
       0.95 V, slow and cold.
     - blocks
     - Release against the reference through a VIN divider and a continuous
       comparator, with hysteresis, delay and a low-voltage clamp.
     - ``por`` at every corner, -40 and 125 C (``por_release``).
   * - R9
     - 78 top-level runs take CI past its time limit.
     - flow
     - Three mismatch samples for the mean-VOUT row, benches no longer than
       their figures need, faults aimed at short benches.
     - ``make sim-cost``; ``.ci/run`` prints the wall and CPU time.
   * - R10
     - VIN up while VDIG is absent turns every unit on if 0 V means on.
     - hazard
     - Control lines active high into an odd-stage buffer on VIN, and the
       POR holds RST_N low while VDIG is absent. The one-inverter buffer keeps
       0 V as off.
     - ``por`` prints ``vdig_gate_ok``; ``array`` crow-bar figures. The
       VDIG-late top-level bench and the Icarus reset test are open.
   * - F1
     - The window comparators draw 57-69 uA from VIN against 60 uA for the
       whole macro.
     - blocks (``iq``)
     - A continuous preamplifier in front of a small StrongARM, so that the
       input pair's channel charge no longer moves each clock: 29.0 uA for
       both halves at tt, 1.1 V (``cmp``), 29.6 uA for the macro (``iq``).
     - ``iq`` at tt; ``cmp`` prints ``icmp_ua``.
   * - F2
     - Tap kick 0.7-1.5 mV against the 1 mV budget.
     - margin
     - The preamplifier passes the latch's kick to the tap only through the
       input device's Cgd: 0.33 mV (slow), 0.64 mV (tt), 0.99 mV (fast).
     - ``cmp`` prints ``tap_kick_mv``.
   * - F3
     - The top level costs about 1000 CPU-s per simulated us and stops with
       "timestep too small" under looser settings.
     - flow
     - One-inverter gate buffers, KLU, ``chgtol`` that tracks the latch
       charge, top-level runs started near their operating point; see the
       README's simulation cost.
     - ``make sim-cost``; every top-level run of ``signoff run``.
   * - F4
     - Two controller-bench checks pass when they saw nothing (an int
       compared with an unsigned count).
     - flow
     - Open: a check that saw nothing fails, shown on a copy with a
       deliberate test bug.
     - ``make ctrl-bench``.
   * - F5
     - From count 0 with the thresholds final, the coarse run carries VOUT to
       0.996 V.
     - blocks
     - Benches now start with the POR releasing inside the run and the
       latches cleared. The balanced reload after a coarse run is open.
     - ``startup``, ``loadstep``.
   * - F6
     - Burst mode gains nothing at tt, and at slow LOCK never rises and the
       ripple is 18.2 mV.
     - blocks
     - Open.
     - ``ripple`` at every corner, with ``burst`` 0 and 1.
   * - F7
     - The ripple deck's ``.control`` fails on a parameter and judges
       unlocked ripple as locked.
     - flow
     - The deck writes its waveforms and ``benches/measure.py`` finds LOCK
       from the saved VDIG level; without LOCK there is no ripple figure.
     - ``make test-measure``; ``ripple``.
   * - F8
     - The slew-rate detector drops a clock and K is at the reachable
       maximum, so the flag never rises.
     - blocks
     - Open.
     - Controller bench.
   * - F9
     - Learning times from the moment it starts, LOCK never re-times, and a
       DC dither locks.
     - blocks
     - Open.
     - Controller bench at DC and at 1 MHz.
   * - F10
     - The soft-start filter outruns the loop while the comparators cannot
       decide near 0 V.
     - blocks
     - Open: a linear target ramp of about 1 us and a start that does not
       rely on decisions near 0 V.
     - ``startup`` prints each comparator's first decision.
   * - F11
     - HI, LO and RST_N enter through ideal unloaded bridges, the board has
       no VIN strap, and the top-level netlist has no generator.
     - margin
     - 15 fF on HI, LO and RST_N, the 1 ohm / 1 pF VIN strap, and the
       generators committed with ``make netlists``. The decision is ready
       2.77 ns before the capture edge at slow (S5).
     - ``make netlists-check``; the top-level benches.
   * - S1
     - Near 0 V the NMOS-input comparators do not decide, and an unreset
       latch can start the loop high, overshooting by about 0.3 V.
     - blocks
     - The latches are cleared by RST_N to HI = 1, LO = 0. Below the
       preamplifier's wake level (0.25-0.30 V) a starved-tail sense makes
       both halves read "VOUT below" (HI = 0, LO = 1); the start from a VIN
       ramp with these comparators has not been rerun.
     - ``startup`` from a VIN ramp.
   * - S2
     - Locked at 6 mA, a fall to 0.2 mA leaves the segment sweeping and VOUT
       settles near 1.0 V.
     - blocks
     - Open: a coarse run, or HI with no integral count left, ends burst
       mode and clears the segment.
     - Controller bench, the locked fall.
   * - S3
     - Once the segment cancels the ripple nothing re-times it, so a drifting
       ripple ends in antiphase.
     - blocks
     - Open: re-timing at every turning point while locked.
     - Controller bench, asynchronous ripple, frequency change and stop.
   * - S4
     - A coarse run ends with a large surplus and starts a growing
       oscillation after a 1-5 mA step.
     - blocks
     - Open: reload at a balanced estimate, and a settled p-p figure.
     - ``loadstep`` prints ``settled_pp_mv``; ``regulation`` prints
       ``vout_pp_mv``.
   * - S5
     - A comparator that takes the whole half clock leaves no time for the
       controller's logic.
     - margin
     - Decision 2.23 ns after CLK falls at slow, 0.95 V, -40 C, for 1 mV
       of either polarity (``cmp_ready`` 2.77 ns).
     - ``cmp`` at slow.
