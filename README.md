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
       |                  loop law, slew-rate detector, NLSC burst
       |                               | SW[127:0] (thermometer, 1 = on), LOCK
       v                               v
    sw_array: 48 fine + 80 coarse sw_unit (PMOS + one-inverter gate buffer on VIN) --> VOUT
                                                           4.7 nF + 50 mOhm, load 0.2-10 mA
```

## Results

From the last CI run (`.ci/run` on a clean clone with an empty HOME,
2026-12-23, commit f0ea4be, `signoff run signoff/tinrail.toml`), on the
schematic: every block is transistors with estimated wire loads, the
controller runs through d_cosim, and no layout is extracted yet. Corners: tt
(1.1 V, 25 C, VDIG 1.2 V), slow (ss, 0.95 V, -40 C, VDIG 1.08 V), fast (ff,
1.32 V, -40 C, VDIG 1.32 V); each row's own VIN, load and temperature override
the corner's. That run's pending list was older; `signoff/pending` now holds
exactly the rows that the run did not meet, and the load-step overshoot
(see its row).

| row | limit | figure (schematic, CI run of 2026-12-23, f0ea4be) | verdict |
|---|---|---|---|
| ripple after lock, 2 mA, 50 mV at 1 MHz | <= 12 mV | tt 7.52 mV (LOCK 3.29 us), slow 11.75 mV (LOCK 4.80 us, lost at 6.76 us), fast 7.92 mV (LOCK 4.02 us) | met |
| ripple stretch | <= 6 mV | 7.52-11.75 mV | missed (stretch) |
| mean VOUT error, ripple condition (function, function_tt) | <= 25 mV | 1.84-2.32 mV at the three corners | met |
| dropout, VIN 0.95 V, 10 mA, slow | >= 0.78 V | 0.7889 V (-40 C), 0.7909 V (125 C) | met |
| undershoot, 1 to 5 mA | <= 80 mV | 43.3 (tt), 54.3 (slow), 33.2 mV (fast) | met |
| mean VOUT, 0.2-10 mA, VIN 1.0-1.32 V, 3 mismatch samples | 0.775-0.825 V | 35 of 36 runs 0.7876-0.8043 V; fast, 0.2 mA, 1.32 V, sample 2 still moving, no figure | open |
| start-up settling | <= 2 us | tt 1.56 us / not settled (0.2 / 10 mA), slow 1.22 / 1.28 us, fast 0.89 us / not settled | open |
| start-up overshoot | <= 40 mV | tt 24.3 / 57.2 mV, slow 0.2 / 0.0 mV, fast 7.0 / 24.8 mV | open at tt, 10 mA |
| quiescent current, 0.2 mA, tt | <= 60 uA | 29.83 uA | met |
| comparator resolve, slow, 0.95 V | <= 5 ns | 2.26 ns | met |
| POR release, -40 and 125 C | 0.70-0.93 V | 0.860-0.883 V | met |
| comparators' VIN current, both halves, tt (project) | <= 30 uA | 28.99 uA | met |
| comparator offset, sigma of 30 seeds, tt (project) | <= 1 mV | 0.71 mV | met |
| tap kick (project) | <= 1 mV | 0.33-0.99 mV | met |
| decision ready before the capture edge, slow (project) | >= 1 ns | 2.74 ns | met |
| overshoot after the load step (project) | <= 40 mV | 37.2 (tt), 50.4 (slow), 46.9 mV (fast): the same run's waves read by the mended measurement, and `signoff sim ... loadstep` on the final commit, the highest point within 1 us of the step (it had taken the highest point after the lowest only, and reported 15.7, 17.3 and 7.2 mV) | open |
| VOUT p-p from 1 us after the step (project) | <= 12 mV | 4.41 (tt), 2.49 (slow), 0.37 mV (fast) | met |

The real-number model, the controller's logic bench, reset test and flow are
not built yet; their rows stand in `signoff/pending`, which CI prints with the
parts not built.

### What NLSC buys

Ripple condition, 8 µs runs, schematic; VOUT p-p over two ripple periods
from one period after LOCK. Burst mode on: the CI run above. Burst mode off
(`make ripple-nlsc`, `signoff sim ... ripple --corner C --at burst=0`; tt on
commit 806921a, slow and fast on commit d73094b, whose controller is the CI
run's): p-p over the last 2 µs.

| corner | burst mode on | burst mode off |
|---|---|---|
| tt | 7.52 mV | 7.91 mV |
| slow | 11.75 mV | 7.84 mV |
| fast | 7.92 mV | 8.00 mV |

NLSC buys 0.4 mV at tt and 0.1 mV at fast; at slow, where it is meant to
help most, burst mode gives 3.9 mV more ripple than the loop law alone. The earlier figures of 21-28 mV
came from a VIN source that was a sawtooth with a 50 mV step, not the
triangle (doc/failures.md). The locked 6 to 0.2 mA load fall at tt (`make
fall-tt`) did not run its case on commit f0ea4be: LOCK was still low at 6 mA
when the load fell at 5 µs.

## Ports

| port | direction | level | function |
|---|---|---|---|
| VIN | supply | 0.95-1.32 V | input from the buck; array, gate buffers, comparators, POR |
| VDIG | supply | 1.08-1.32 V | always-on digital supply of the controller; the POR senses it |
| VSS | supply | 0 V | ground |
| VOUT | output | 0.8 V | regulated output, to the package capacitor |
| VREF | input | 1.2 V | bandgap reference, feeds the ladder only (15 uA) |
| CLK | input | VDIG | 100 MHz clock of the comparators and the controller |
| BURST_EN | input | VDIG | 1 allows NLSC burst mode, 0 gives plain integral stepping |
| LOCK | output | VDIG | burst mode locked to a learned input ripple |

A control line at 0 V means off, so an unpowered controller turns no unit on,
and the POR holds RST_N low while VDIG is absent.

## Files

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block; `sw_array.sp` and `tinrail.sp` are generated by the scripts beside them |
| `rtl/` | the controller and its d_cosim wrapper |
| `tb/` | the controller bench on a behavioural plant |
| `benches/` | ngspice decks, and `measure.py`, which prints the top-level figures from the waveforms each deck writes |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurements; `tests/cases/` holds their inputs |
| `doc/` | design review table and design failures |

## Building and testing

The project needs `signoff`, the machine's sign-off command, besides ngspice 45,
Verilator 5.046, Icarus Verilog 13, GNU make and Python 3. `signoff run` ends
with one verdict line, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`.

The test command is `make check`. It checks the generated netlists, lints the
RTL, runs the controller bench at three plants, the planted controller bugs
(each a patch applied to a copy, whose named check must fail) and the
measurement tests, then
runs `signoff run` on every configuration in `signoff/`, printing its wall and
CPU time, and prints `signoff/pending`. `.ci/run` installs the Debian packages
that it uses, builds from source and calls `make check`.

| target | what it does |
|---|---|
| `make rtl` | builds the controller as a d_cosim library with `ngspice vlnggen` |
| `make netlists` | regenerates `circuits/sw_array.sp` and `circuits/tinrail.sp` |
| `make ctrl-bench` | controller against the behavioural plant at ss, tt and ff unit currents; cases that fail and stay in are listed in `tests/cases/ctrl_known_misses.txt` |
| `make ctrl-bugs` | each deliberate test bug in `tests/cases/ctrl_bugs/` applied to a copy of the controller: its named check must fail |
| `make test-measure` | tests of `benches/measure.py` and `benches/sim_cost.py` |
| `make sim` | the ripple deck at tt, and `doc/ripple_tt.png` of VOUT and LOCK |
| `make sim-cost` | CPU-s per simulated us of the ripple condition at tt |
| `make ripple-nlsc` | the ripple deck with BURST_EN = 0 at every corner (outside CI), beside CI's burst-mode figures |
| `make fall-tt` | the locked 6 to 0.2 mA load fall at tt on transistors (outside CI) |

To simulate one bench at one corner while designing:
`signoff sim signoff/tinrail.toml ripple --corner tt`.

## Simulation cost

`make sim-cost` (the ripple condition at tt over 3 µs, schematic, commit
d7875c9, 2026-12-23, four simulations sharing the machine): 204.9 CPU-s per
simulated µs, 187.5 accepted time points per clock, 26.2% of time points
rejected, 3.18 Newton iterations each, from ngspice's own accounting, with
gear integration, reltol 1e-3, KLU and chgtol 5e-16.

The whole `signoff run` in the CI run of 2026-12-23 (commit f0ea4be) took
3044 s of wall time and 23993 CPU-s (user) on 8 cores, and the whole of
`.ci/run` 3095 s and 24043 CPU-s: within the hour, short of the 30 minutes
aimed at. Every top-level run at every corner reached its end.
