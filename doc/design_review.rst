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
     - The target ramps behind the ladder instead, and the loop tracks it;
       the ramp was slowed and the start made independent of decisions near
       0 V (F10).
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
       count's turning points, LOCK only with a learned ripple whose half
       periods repeat (F9).
     - ``ripple`` prints ``lock_us``; controller-bench ripple cases.
   * - R5
     - The slew flag comes 5-12 clocks after LO, and 8-unit steps then ring
       (+63/-47 mV).
     - margin
     - Coarse mode after a run of same-side decisions, cleared by the first
       decision inside; the count reloads at the midpoint when a coarse run
       ends (S4). The overshoot after the dip still reaches 37-50 mV on
       transistors and about 50 mV on the controller bench's plant at tt and ff (open).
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
       their figures need, faults aimed at short benches. The whole
       ``signoff run`` still took 69 min on 8 cores in the CI run of
       2026-12-23 (pending ``ci_time``).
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
     - A check that saw nothing fails and the count is compared signed. Two
       deliberate test bugs, applied as patches to a copy, make the two
       repaired checks fail (``make ctrl-bugs``).
     - ``make ctrl-bench``.
   * - F5
     - From count 0 with the thresholds final, the coarse run carries VOUT to
       0.996 V.
     - blocks
     - Benches start with the POR releasing inside the run (7-21 ns in) and
       the latches cleared. A coarse run, or a long same-side run in the
       start window, ends with the count reloaded midway between its trip
       and present values; a planted bug without the reload fails the
       recovery case at 2 mA. At 10 mA, with the load on during a 40 ns
       reset, the start window's law runs and VOUT comes back 46-59 mV high
       on the controller bench's plant (listed miss).
     - Controller bench, recovery from count 0 at 2 and 10 mA (at most
       40 mV); ``loadstep`` prints ``overshoot_mv`` and ``settled_pp_mv``
       (project rows ``loadstep_overshoot``, ``loadstep_settled``).
   * - F6
     - Burst mode gains nothing at tt, and at slow LOCK never rises and the
       ripple is 18.2 mV.
     - blocks
     - With a true triangle on VIN (the ripple source was a sawtooth with a
       50 mV step), the CI run of 2026-12-23 on f0ea4be locked at every
       corner: 7.52 mV (tt), 11.75 mV (slow, LOCK lost at 6.76 us) and
       7.92 mV (fast). Burst mode off at tt: 7.91 mV, so NLSC buys 0.4 mV
       there; slow and fast with burst mode off are not run yet.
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
     - Every clock of the interval counts, and K = 2. Integral steps alone
       make at most two net steps in 8 clocks before coarse mode takes over,
       so coarse steps count too until the flag has risen for that transient.
       The flag still rises under the ripple at some plants (listed miss).
     - Controller bench: the flag on a load ramp; a planted bug that counts
       integral steps only fails it.
   * - F9
     - Learning times from the moment it starts, LOCK never re-times, and a
       DC dither locks.
     - blocks
     - The first turning point only starts the timing; LOCK needs both half
       periods plausible (20-1000 clocks) and each repeated within an eighth;
       while locked every turning point of the whole count re-times the
       segment. LOCK now takes 4.7 us at tt and 9.8 us at ss on the model
       plant, and never at ff; the re-timing cases (S3) still miss.
     - Controller bench at DC and at 1 MHz.
   * - F10
     - The soft-start filter outruns the loop while the comparators cannot
       decide near 0 V.
     - blocks
     - A 20 kOhm resistor behind each soft-start switch (VREF_L at 0.79 V
       1.25 us after release at tt), the latches cleared to "VOUT below", and
       a 160-clock start window without coarse runs or burst mode, in which
       a run's step grows from one unit a clock to two after six clocks on
       one side, so that VOUT catches a target that starts at 0.16 V while
       VOUT is at 0 V.
     - ``startup`` at both loads (tt: overshoot 24.3 and 57.2 mV, not
       settled at 10 mA, in the CI run of 2026-12-23 on f0ea4be: the end of
       the start window disturbs VOUT, open); controller-bench start
       cases from VOUT = 0 V at three ramp lengths, and with a clear that
       failed.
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
     - The latches are cleared by RST_N to "VOUT below" (HI = 0, LO = 1)
       rather than the case's suggestion, and below the preamplifier's wake
       level (0.25-0.30 V) a starved-tail sense makes both halves read "VOUT
       below" too. With no coarse run in the start window the count rises one
       unit per clock, two once a run has lasted six clocks, and VOUT follows
       the ramping target. The start no longer depends on the latch state;
       the overshoot left (57.2 mV at tt, 10 mA) comes at the end of the
       start window (open, pending ``startup_overshoot``).
     - ``startup`` from a VIN ramp.
   * - S2
     - Locked at 6 mA, a fall to 0.2 mA leaves the segment sweeping and VOUT
       settles near 1.0 V.
     - blocks
     - A coarse run, or HI with no integral count left, ends burst mode and
       clears the segment and LOCK. Fixed on the controller bench's plant at ss and ff; at
       tt the case never locks at 6 mA (listed miss), and on transistors at
       tt LOCK was still low when the load fell at 5 us (``make fall-tt``,
       schematic), so the case has not run there.
     - Controller bench, the locked fall, with a planted bug; ``fall`` on
       transistors at tt (``make fall-tt``, outside CI).
   * - S3
     - Once the segment cancels the ripple nothing re-times it, so a drifting
       ripple ends in antiphase.
     - blocks
     - Every turning point of the whole count re-times the segment while
       locked, and a residual of 3 empties it. Still open: the asynchronous,
       0.96 MHz and ripple-stop cases miss on the controller bench's plant (listed).
     - Controller bench, asynchronous ripple, frequency change and stop.
   * - S4
     - A coarse run ends with a large surplus and starts a growing
       oscillation after a 1-5 mA step.
     - blocks
     - Reload midway between the trip count and the present one when a
       coarse run ends; settled p-p and overshoot rows on ``loadstep``. The
       growing oscillation is gone (settled p-p met), but the first coarse
       run still carries VOUT 37.2 (tt), 50.4 (slow) and 46.9 mV (fast)
       above its level: the overshoot had been measured after the lowest
       point only, which hid the peak before a deeper second dip
       (doc/failures.md). Open (pending ``loadstep_overshoot``); a law
       with coarse steps scaled to the unit and a lower upward reload meets
       it but fails other rows, and waits on the branch ``start``.
     - ``loadstep`` prints ``settled_pp_mv``; ``regulation`` prints
       ``vout_pp_mv``.
   * - S5
     - A comparator that takes the whole half clock leaves no time for the
       controller's logic.
     - margin
     - HI and LO are registered alone on the capturing edge and used one
       clock later (the extra clock is in the loop law's hold-off of 3). The
       decision comes 2.23 ns after CLK falls at slow, 0.95 V, -40 C, for
       1 mV of either polarity (``cmp_ready`` 2.77 ns against 1 ns). The
       flow's input delay for HI and LO waits for the flow (not built).
     - ``cmp`` at slow.

Review of the corners and of the loop law on the fine segment
--------------------------------------------------------------

G1-G15 come from the review of the landed design at its corners and of the
revised plan. L1-L8 come from one reviewer who had no part in the loop law on
the fine segment and read ``rtl/`` against the plan, ran the controller bench
at the three plants with cases of its own, and synthesised the controller with
yosys and OpenSTA on the slow corner's cells (generic mapping, not the stock
flow). The S5 row above no longer holds as written: HI and LO now select one of
three precomputed next states at the capturing edge (L1).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - G1
     - Burst mode bought 0.4 mV at tt and cost 3.9 mV at slow; re-timing at
       the whole count's turning points cannot tell the segment's phase
       error from the ripple's.
     - blocks (stretch)
     - Corrections once a ramp from the count, kick and segment together,
       summed over the ramp's halves: the halves' difference sets the size,
       the rising ramp's mean less the falling one's the phase, two
       corrections of one sense trim the period. LOCK is now held at every
       plant, and the period follows 0.933, 0.96 and 1.04 MHz; the ripple
       gain is still nil (listed misses, pending ``nlsc_gain``).
     - Controller bench ripple and resynchronisation cases; ``ripple`` at
       every corner; ``make ripple-nlsc``.
   * - G2, G11
     - The ripple figure spanned two periods only, and judged time after
       LOCK fell as locked.
     - flow
     - The figure spans the whole time from one period after LOCK to the
       end, at least two periods, and there is none when LOCK falls before
       the end; ripple runs last 6.5 us. The deck prints ``seg_n``.
     - ``tests/test_measure.py`` (Ripple); ``ripple``.
   * - G3
     - Above count 48 the loop stepped full-width units: start-up at 10 mA,
       load-step overshoot and 20-37 mV limit cycles at 10 mA.
     - blocks
     - The loop law acts on a fine count at every load; the coarse count
       moves by one as the fine count leaves its band 10-30.
     - ``startup``, ``loadstep``, ``regulation`` (``regulation_pp``).
   * - G6
     - A fine unit carried 1.7 units of ripple at fast, below the N = 3 that
       the thirds need.
     - blocks
     - Fine units half as wide (0.7 um): 0.097 mA at fast, 1.1 V, VSD 0.3 V;
       the ripple spans 4.2 (ff), 5.7 (tt) and 6.6 (ss) fine units.
     - ``array``; controller bench header.
   * - G7, G13
     - At fast, 0.2 mA, 1.32 V the loop cycles slower than the span the
       mean was taken over.
     - blocks
     - Mean and p-p over whole limit cycles (at least two, counted), or over
       the last 0.3 us once settled within 1.5 mV.
     - ``tests/test_measure.py`` (Regulation); ``regulation``.
   * - G9
     - A coarse run of 8 fine units a clock cannot recover from count 0
       into 10 mA at slow, 1.0 V before 0.74 us.
     - margin
     - Coarse runs step the coarse count, one unit a clock doubling to two,
       and reload at the excursion's mean. Recovery into 10 mA at 0.95 and
       1.0 V takes 0.50-0.89 us on the controller bench's plant (listed misses).
     - Controller bench recovery cases; ``regulation`` at 10 mA.
   * - G4, G8, G14, G15, G5, G10, G12
     - Level shift, crossbar current, comparator crossings, CPU time, and
       re-timing against a drifting ripple.
     - as listed
     - ``level_up`` is drawn and benched but not yet in the top level
       (G4); the block benches ran at the crossings (``make crossings``,
       doc/crossings.md); with the preamplifier's 380-square loads and W/L 9
       pair (commit 27803c3) the comparator meets every row at ss, 125 C (kept
       as rows ``cmp_resolve_ss125`` and ``cmp_ready_ss125``) and misses rows
       at four crossings (pending ``crossing_cmp_*``, doc/failures.md), the
       fine unit one at ff, 125 C (``crossing_array_ff125_132``); the CPU budget is open
       (``cpu_budget``); G12's correction is the one of G1.
     - ``level_up`` bench; ``make crossings``.
   * - L1
     - The one-clock next state, synthesised, takes 55 (fast) to 131 ns
       (slow) against 10 ns: the reload's and the burst corrections'
       dividers and the decode lie in one path, and HI to a flip-flop takes
       15.6 ns where about 2 ns are left.
     - blocks (flow rows)
     - Open (pending ``ctrl_timing``): divisions out of the one-clock path
       (a serial divider over the ramp, a reciprocal table for the
       excursion's mean), the three candidates kept in separate hierarchy,
       HI and LO constrained with their resolve and level-shift delay.
     - The flow's slack rows at slow and fast (not built).
   * - L2
     - The excursion record overflowed after a full load release (10 to
       0.2 mA): the 16-bit sum wrapped, the reload put the count at 527 and
       VOUT cycled up to 1.097 V for 12 us.
     - blocks (hazard)
     - The sum is 22 bits and the clock count 10 bits.
     - Reviewer's release case (not yet in the bench).
   * - L3
     - On a ramp of odd length the second half summed one sample more, so
       the size estimate was off by about 4 x level / length.
     - margin
     - An odd ramp leaves its middle clock out of both halves.
     - Controller bench ripple cases.
   * - L4
     - The bench's own checks failed at the reviewed commit and
       ``make lint`` stopped on four warnings.
     - flow
     - Misses listed with their reasons, lint clean.
     - ``make ctrl-bench lint``.
   * - L5
     - A full load release (10 to 0.2 mA) overshoots 58-134 mV, which then
       decays at the light load's rate.
     - hazard
     - Open: no row covers it; a faster downward run is the likely fix.
     - Not yet in the bench.
   * - L6
     - At the ends of the array the quarter step moved the wrong way, and
       the count change fed to the slew-rate detector ignored the clamps.
     - hazard
     - No step at an end of the array; the change is the clipped one.
     - Controller bench DC and recovery cases.
   * - L7
     - A variable assigned only inside a branch made yosys see a loop.
     - flow
     - Assigned a default.
     - ``make lint``; the flow (not built).
   * - L8
     - A comparator slower than one clock (the G14 crossing, 13.7 ns)
       decides only every other clock, and a 1 to 5 mA step then limit-cycles
       at 62-69 mV p-p on the controller bench's plant.
     - blocks at that crossing
     - Rests on G14 (comparator resolve at every crossing). At that
       crossing the 13.7 ns was a pulse on HI after a wrong decision, not a
       late one (doc/failures.md, Window comparator at the crossings); the
       preamplifier redesign of commit 27803c3 resolves there in 2.96 ns (its
       CI). At ff, 125 C, 1.32 V the comparator still takes 11.1 ns (pending
       ``crossing_cmp_ff125_132``).
     - ``cmp`` at slow, 125 C (rows ``cmp_resolve_ss125``, ``cmp_ready_ss125``).

Review of the level shifters and the VDIG-late deck
----------------------------------------------------

LS1-LS6 come from one reviewer who had no part in ``level_up``, its wiring
into the top level or ``benches/vdig_late.sp``, and who read them at commit
9444f13. Every figure is from the schematic, from block runs only: ``signoff
sim signoff/tinrail.toml level_up`` (slow and fast, VDIG 1.08 and 1.32 V,
-40 and 125 C) and ``cmp`` (slow, 0.95 V, ``--samples 0``), and plain ngspice
copies in the reviewer's scratch folder (not committed): the ``level_up``
deck at the kit's sf, fs and mismatch corners and with a planted leak, a
``level_up`` deck with short input pulses and VDIG ramps, and a deck of
``por``, ``ref_ladder`` and the RST_N ``level_up`` with ``vdig_late.sp``'s VIN
ramp (0.2 us) and VDIG rising from 1.2 us over 0.2, 2 or 20 us. No top-level
deck was run; ``vdig_late`` itself was not run.

Cases that held: ``level_up`` delay at ss, ff, sf and fs, -40 and 125 C, at
the crossed supplies, 0.44 ns at most (fall, ss, -40 C, VIN 0.95 V, VDIG
1.08 V), and 0.42-0.45 ns over six mismatch seeds there; static current
0.13 uA at most (ff, 125 C, VIN 0.95 V, VDIG 1.32 V; 0.129-0.141 uA over six
mismatch seeds); with VIN absent and VDIG ramping in 1 ns, 10 ns, 1 us and
20 us, OUT peaks at 0.40, 0.16, 0.04 and 0.04 V (ss, -40 C; at most 0.12 V at
ff and sf, 125 C), below VDIG/2 in each; with VIN present, IN low and VDIG
ramping in 1 ns to 2 us, OUT rises by 0.05 V at most, and with IN high OUT
follows VDIG. Input pulses up to 0.25 ns high or 0.23 ns low do not reach
OUT (it moves by 6 mV at most); 0.48 ns high comes out 0.55 ns wide and
0.45 ns low 0.38 ns, so the duty-cycle distortion is 0.06 ns, and as each
state is held by its own pull-down (MN1 or MN2 on), no pulse leaves the
shifter in the wrong state. ``cmp_ready`` pairs HI's falling edge with HI_V's
and the rising with the rising (the shifter does not invert), and 5 ns less
the later of 2.193 + 0.455 and 1.746 + 0.328 ns gives the printed 2.352 ns;
that it reads only the first crossing is pending ``lo_fallback`` already.
``circuits/tinrail.sp`` is what ``circuits/gen_tinrail.py`` writes. The
``vdig_late`` tests catch a release figure of the wrong sign or twice its
size, VDIG's falling edge for its rising one, and a VOUT peak read from VDIG
on only.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - LS1
     - The POR's VDIG sense (two stacked NMOS gates on VDIG) trips at VDIG
       0.52-0.58 V (0.517 ff -40 C, 0.537 ss -40 C, 0.576 ff 125 C), and the
       release delay of about 0.3 us then runs from there. With VDIG rising
       over 20 us instead of 0.2 us, RST_N is released at VDIG 0.536 V at
       fast, 1.88 us before VDIG passes half its level (the
       ``vdig_late_release`` figure would be -1.88 us), and at VDIG 0.562 V
       at slow (+0.40 us: the row passes with VDIG at 52% of 1.08 V). RST_N_V
       follows: 0.543 V with VDIG at 0.543 V 0.1 us after the release, a
       logic 1 to a controller on that supply. Over 2 us the release falls
       at VDIG 0.73 V (fast) and 0.81 V (slow). ``vdig_late.sp`` ramps VDIG
       in 0.2 us, shorter than the delay, so it reads the delay and not the
       sense (release at VDIG's full level, +0.28 us fast, +0.46 us slow).
     - hazard
     - Fixed in ``por``: VDIG/2 (two 1 MOhm rppd strings) against the POR
       tap (0.4 V) in a copy of the VIN comparator, so the sense trips at
       VDIG 0.8 V and the release delay runs from there. The por bench
       returns VDIG over 10 us and row ``por_vdig_release`` holds VDIG at
       the release within 0.66-1.0 V: 0.856-0.876 V at the three corners,
       -40 and 125 C (``signoff sim signoff/tinrail.toml por``, schematic,
       commit c4793b6; 0.856-0.876 V again in the CI of 27803c3). The shifted line (RST_N_V) is not in the top level
       yet (pending ``level_shift``).
     - Reviewer's POR-ladder-shifter deck at ss -40 C (0.95/1.08 V) and ff
       -40 C (1.32/1.32 V), ramps of 0.2, 2 and 20 us; ff 125 C at 20 us;
       row ``por_vdig_release``.
   * - LS2
     - In ``vdig_late`` the controller is powered while VDIG is absent: its
       input bridges switch at the parameter ``{vdig}/2`` and its output
       bridges drive ``{vdig}``, and ``board_tail.sp`` keeps CLK and BURST_EN
       at ``{vdig}`` levels from time 0, so the comparators and the
       controller are clocked before VDIG exists. As ``level_up``'s output
       cannot pass its own VDIG (with IN high and VDIG ramping from 20 ns
       over 200 ns, RST_N_V crossed 0.66 V at 120.2 ns, at VDIG 0.66 V), the
       deck's controller stays in reset until VDIG reaches half its level
       whatever the POR does: ``vdig_late_vout`` cannot see a POR that
       releases early, and only ``vdig_late_release`` guards R10, which LS1
       defeats with a slower ramp.
     - flow
     - Open. CLK and BURST_EN as sources scaled by V(vdig) in
       ``vdig_late.sp``, and R10's release read where the controller reads
       it: RST_N_V against the VDIG node, on the slow ramps of LS1.
     - Reviewer's ``level_up`` deck (ss -40 C, VIN 0.95 V, VDIG 1.32 V),
       ``benches/board_tail.sp`` and ``circuits/tinrail.sp`` read.
   * - LS3
     - ``measure.py vdig_late`` passes when the controller never starts:
       waves with VOUT at 0 V throughout, VDIG rising at 1.2-1.4 us and RST_N
       at 1.6 us give exit 0, ``vout_max_v`` 0.0 and
       ``release_after_vdig_us`` 0.2995, both rows met, although the row
       says it covers "the start after it". It also reads the VIN-domain
       RST_N, so an RST_N shifter that never rises passes as well.
     - flow
     - The measure now fails when VOUT never passes 0.4 V after the release
       (the slow run of the deck reaches 0.64 V by its end, not the window).
       Reading RST_N_V against VDIG/2 waits for the shifters, held back
       (pending ``level_shift``, ``review_ls``).
     - Reviewer's call of ``measure.main`` on those waves through the
       ``write`` helper of ``tests/test_measure.py``.
   * - LS4
     - The ``vdig_late`` tests step VDIG and RST_N, so neither threshold is
       tried: the measure with VDIG read at its full level instead of half,
       or RST_N against VIN or VIN/4 instead of VIN/2, passes every
       ``VdigLate`` test.
     - flow
     - Fixed: VDIG and RST_N ramp over 0.2 us in the test waves, and the
       known answers sit at the half levels (0.1 us from the full level,
       0.05 us from a quarter).
     - Reviewer's mutants of a copy of ``benches/measure.py`` against
       ``python3 -m unittest tests.test_measure.VdigLate``.
   * - LS5
     - ``level_up``'s ``istatic_ua`` adds the signed VIN and VDIG currents, so
       a path from VDIG into VIN cancels itself: with 100 kohm from VDIG to
       VIN at slow (VIN 0.95 V, VDIG 1.32 V) the deck prints ``ivin`` -3.7,
       ``ivdig`` +3.70 and ``istatic_ua`` 0.00034 uA, and
       ``level_up_static`` (1 uA) passes with 3.7 uA flowing. The landed
       shifter has no such path (each supply's current is positive in every
       run above).
     - flow
     - Open. Add the magnitudes of the two supplies' currents.
     - Reviewer's copy of the ``level_up`` run deck with the resistor added.
   * - LS6
     - ``level_up_delay`` is held at VDIG 1.32 V only, on the reason that the
       PMOS pair is strongest there; that holds for the rising edge (0.296
       against 0.283 ns), but the falling edge, the slower one, is slower at
       VDIG 1.08 V: 0.435 against 0.360 ns at slow, VIN 0.95 V (0.237 against
       0.198 ns at fast), where MP1 lifts XA with less drive. Within 0.7 ns
       in both; ``cmp`` at slow shifts HI's fall in 0.455 ns.
     - flow
     - Open. ``at = {vdd = 0.95, vdig = [1.08, 1.32]}`` on the row.
     - ``signoff sim signoff/tinrail.toml level_up --corner slow --at
       vdd=0.95 --at vdig=1.32,1.08`` (and ``--corner fast``); ``cmp`` at slow.

Review of the excursion record
------------------------------

E1 comes from one reviewer who had no part in the controller's loop law and
who read the controller's RTL while reviewing a change to its one-clock
path (not landed; pending ``ctrl_timing``). Its case was run in Icarus on the
controller alone, with this tree's RTL and the changed one in lockstep (the
same codes on every clock); the case's bench is not in this tree. No
top-level deck was run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - E1
     - An excursion held on one side past the record: HI held for 5000
       clocks (50 us) after the array was full, the count at 0 and the mean
       level over the excursion -2.2 fine units; the reload puts the count
       at 688, the whole array. LO held for 5000 clocks with the count at
       688: the reload puts it at 0. The 22-bit sum of levels wraps after
       about 3000 clocks, the clock count stops at 1023 while the sum goes
       on, and the first level plus a quotient above 2047 turns negative in
       12 bits. Holds of 2500 and 3500 clocks reload right only because the
       wrong mean is clipped at the end the count already stands at. A full
       load release that leaves VOUT above the window at the light load's
       rate (L5) is such an excursion.
     - hazard
     - Open (pending ``excursion_wrap``). Stop the sum and the clock count
       together once the count saturates, or halve both there, and clip the
       quotient to the array's range before it is added to the excursion's
       first level.
     - A reviewer's Icarus case on the controller alone (HI and LO held for
       5000 clocks); not in the controller bench or CI.
