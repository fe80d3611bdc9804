# tinrail datasheet

tinrail is a digital low-dropout regulator hard macro for IHP SG13G2. You place
it behind the buck converter of a power-management chip, where it turns the
buck's 0.95-1.32 V output into a 0.8 V rail for loads of 0.2-10 mA. It is made
for the buck's PFM mode: from 50 mV p-p of input ripple at about 1 MHz it
passes at most 12 mV p-p to its output. A 128-unit PMOS switch array feeds the
output, a clocked window comparator reads VOUT against two thresholds 6 mV
apart, and a controller on the chip's always-on digital supply sets the number
of units that conduct. When the input ripple repeats, the controller learns its
period and swing and drives a burst segment of the array against it
(nonlinear switching control, from Lin et al., "A High Efficiency and Fast
Transient Digital Low-Dropout Regulator With the Burst Mode Corresponding to
the Power-Saving Modes of DC-DC Switching Converters", IEEE Transactions on
Power Electronics, 2020, section II).

Every figure below names the run that made it and says whether it comes from
the schematic, the extracted layout or the model. Unless a row says otherwise,
figures are from the schematic: every block as transistors with estimated wire
loads, the controller's RTL in ngspice through d_cosim, and the schematic
switch array (the drawn array is signed off on its own, see Layout).

## Ports

| port | direction | level | use |
|---|---|---|---|
| VIN | supply | 0.95-1.32 V | input from the buck; feeds the array, the gate buffers, the comparators, the ladder's switches and the POR |
| VDIG | supply | 1.08-1.32 V | always-on digital supply of the controller; the POR senses it |
| VSS | supply | 0 V | ground |
| VOUT | output | 0.8 V | regulated output; connect the 4.7 nF package capacitor here |
| VREF | input | 1.2 V | the chip's bandgap reference; feeds the threshold ladder and the comparator bias |
| CLK | input | VDIG | 100 MHz clock of the comparators and the controller |
| BURST_EN | input | VDIG | 1 allows burst mode; 0 gives plain integral stepping |
| LOCK | output | VDIG | 1 while burst mode is locked to a learned input ripple |

A control line at 0 V means off, so the array conducts nothing while VDIG is
absent. VOUT is sensed at the macro's port. Any resistance between that port
and the load (the benches put 1 ohm of strap and package there) lowers the
load's voltage by I x R: 10 mV at 10 mA with 1 ohm.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VIN | 0.95 | 1.1 | 1.32 | V |
| VIN ripple (PFM), p-p | | 50 | | mV |
| VDIG | 1.08 | 1.2 | 1.32 | V |
| VREF | | 1.2 | | V |
| CLK frequency | | 100 | | MHz |
| load current | 0.2 | | 10 | mA |
| output capacitor | | 4.7 nF with 50 mohm ESR | | |
| junction temperature | -40 | | 125 | C |

The corners that the figures use are tt (1.1 V, 25 C, VDIG 1.2 V), slow (ss,
0.95 V, -40 C, VDIG 1.08 V) and fast (ff, 1.32 V, -40 C, VDIG 1.32 V). A row's
own VIN, load and temperature replace the corner's.

## Electrical characteristics

From `signoff run signoff/tinrail.toml` in the clean-clone CI of commit
27803c3 (schematic, 2026-12-24), unless the row names another run. Min and max are over
the three corners and, where the row samples it, three fixed mismatch seeds.

| parameter | condition | min | typ (tt) | max | limit | unit |
|---|---|---|---|---|---|---|
| output ripple, p-p | VIN 1.1 V with 50 mV p-p at 1 MHz, 2 mA, burst mode on, after LOCK | 7.28 | 7.28 | 7.69 | 12 | mV |
| mean VOUT error | same condition | 2.01 | 2.27 | 2.46 | 25 | mV |
| time to LOCK after release | same condition, released with VOUT already at 0.8 V | 2.36 | | 2.40 | 3.5 | us |
| VOUT, dropout | VIN 0.95 V, 10 mA, slow, -40 and 125 C | 0.7870 | | 0.7877 | >= 0.78 | V |
| undershoot | load 1 to 5 mA in 100 ns, VIN 1.1 V | 34.9 | 34.9 | 46.9 | 80 | mV |
| overshoot after that step | same | 0.1 | 11.5 | 11.5 | 40 | mV |
| mean VOUT | 0.2-10 mA, VIN 1.0-1.32 V, 3 mismatch seeds | 0.7861 | | 0.8047 | 0.775-0.825 | V |
| VOUT p-p at DC | same runs, over whole limit cycles | 0.010 | | 2.45 | 12 | mV |
| start-up, POR release to within 10 mV | 0.2 and 10 mA | 0.86 | 1.00 | 1.66 | 2 | us |
| start-up overshoot | 0.2 and 10 mA | 0.11 | 0.36 | 5.39 | 40 | mV |
| overshoot after release at count 0 | VOUT and thresholds at final, 0.2 and 10 mA | 0 | | 26.5 | 40 | mV |
| quiescent current from VIN | 0.2 mA, tt, gate buffers included, load and logic excluded | | 30.36 | | 60 | uA |
| POR release, VIN rising | -40 and 125 C | 0.860 | | 0.883 | 0.70-0.93 | V |

After a start from 0 V, burst mode begins to learn only once the 200-clock
start window has ended, so LOCK comes later.

Of the 36 mean-VOUT runs, 12 print no mean: the light-load limit cycle takes
up to about 1.6 us, so the 1.6 us run holds fewer than two whole cycles after
the recovery (Known limits).

### Quiescent current and temperature

The quiescent current row is stated at tt, 25 C: 30.36 uA from VIN at 0.2 mA,
of which the two comparator halves with their latches draw 29.49 uA
(cmp bench, same run). The gate buffers are one inverter on VIN driven from
VDIG, so with VIN above VDIG their PMOS is not fully off and each on-unit's
buffer carries a crow-bar current. For all 128 units at VIN 1.32 V and VDIG
1.08 V it is 1.9 uA at tt, 26 uA at tt and 125 C, and 106 uA at ff and 125 C
(array block runs, schematic). At 125 C and fast silicon that crow-bar alone
is above the 60 uA quiescent budget; the row itself is met at its stated
condition.

### Burst mode on and off

With the earlier comparator (440-square loads) and BURST_EN = 0
(`make ripple-nlsc`, commit f6a11dd, schematic) the ripple was 7.63 (tt), 7.77
(slow) and 7.72 mV (fast), against 7.41, 7.44 and 7.45 mV with burst mode on
(CI of fe53ae6, the same top level): burst mode bought 0.21-0.33 mV at every
corner with LOCK held. With the comparator of the run above, burst mode gives
7.28, 7.69 and 7.37 mV, and BURST_EN = 0 gives 7.63, 7.47 and 7.53 mV over the
same spans (`make ripple-nlsc`'s runs at commit b34efd0, schematic): burst mode
buys 0.35 mV at tt and 0.16 mV at fast and costs 0.21 mV at slow. The stretch
target of 6 mV is not met.

On the real-number model at tt (`make datasheet-burst-plot`, model only),
burst mode cuts the switch toggles per ripple period to about 0.7 of those
with BURST_EN = 0; the ripple differs little.

![burst mode on and off, model](ds_burst_model.png)

![ripple at the three corners](ds_ripple.png)

## Start-up and power sequencing

The POR holds the controller in reset until VIN passes 0.86-0.88 V and VDIG is
present. The comparator latches clear to "VOUT below", the thresholds ramp
behind the ladder's soft start, and the controller follows the ramp with small
steps until VOUT first meets it. VOUT then settles within 2 us of the release
at every corner and both loads.

VREF must be present before VIN reaches the POR threshold. The threshold is a
tap of the VREF ladder, so without VREF the POR does not hold the controller
in reset, and VOUT rises only when VREF arrives.

When VDIG comes up 1 us after VIN (vdig_late bench), the control lines sit at
0 V while VDIG is absent and no unit conducts. VOUT stayed at or below 0.531 V
(slow) and 0.791 V (fast), and RST_N rose 0.625 and 0.395 us after VDIG passed
half its level. The POR senses VDIG/2 against its own 0.4 V tap, so with VDIG
returning slowly (over 10 us) the controller leaves reset at VDIG 0.856-0.876 V
(por bench, -40 and 125 C at the three corners, same run), above half the
highest VDIG and below the lowest.

![start-up](ds_startup.png)

![load step](ds_loadstep.png)

![mean VOUT against load and VIN](ds_regulation.png)

## Using the model

For your chip's top-level simulations, `model/tinrail_model.sv` stands in for
the macro on its board. It is real-number SystemVerilog with the controller's
RTL inside, and it runs in Icarus Verilog (`iverilog -g2012`). Its ports are
VIN (real, V), ILOAD (real, A), CLK, BURST_EN, VOUT (real, V, at the package
pin) and LOCK. Compile it with the controller RTL and the parameter file of
the corner you want:

```
iverilog -g2012 -I model/params/tt -o top.vvp \
  rtl/ctrl_pkg.sv rtl/ctrl_loop.sv rtl/ctrl_burst.sv rtl/tinrail_ctrl.sv \
  model/tinrail_model.sv your_top.sv
```

and instantiate it as

```
tinrail_model dut (.VIN(vin), .ILOAD(iload), .CLK(clk), .BURST_EN(1'b1),
                   .VOUT(vout), .LOCK(lock));
```

with `vin` and `iload` real variables that your testbench drives and a
100 MHz `clk`. The parameter files (`model/params/{tt,slow,fast}`) are
generated from the block benches by `make model-params`. The model has no
POR and no threshold soft start: it leaves reset 14 ns after time 0, so it
does not show the start-up. At the ripple condition it runs about 2000 times
faster than the transistors (0.2 against 358 CPU-s per simulated us at tt,
`make model-bench`). Its ripple there is within 0.82 mV of the
transistors' at fast (6.63 against 7.45 mV) and 0.64 mV at tt with the
model's first unit-law fit (runs of the model bench, schematic
transistors). At slow the model's burst mode
does not lock, so do not use the slow parameters for ripple studies yet.

## Layout

The switch array is drawn in Magic from the kit's device generators
(`layout/sw_array.tcl`, `make layout`), clean in DRC and LVS, and its on
resistance is signed off on the extracted array (`signoff/sw_array.toml`).
The top-level benches above still simulate the schematic array.

![switch array layout](sw_array_layout.png)

## Known limits

Every row that is not met or not yet measured is listed with its best figure
in `signoff/pending`, which CI prints. In short:

- The mean VOUT and the DC p-p print no figure in 12 of the 36 runs (light
  load), and the figures that exist come from the schematic array.
- VOUT is sensed at the port: with 1 ohm to the load, the load sees 787 mV at
  10 mA and VIN 1.0 V.
- Burst mode buys 0.35 mV at tt and 0.16 mV at fast and costs 0.21 mV at
  slow; the 6 mV stretch target is missed, and the
  segment's resynchronisation to a changed ripple frequency misses its bounds
  on the controller bench.
- At ff and 125 C the comparator's preamplifier pair leaves saturation at
  VIN 0.95 V (offset -5.9 mV, kick 1.20 mV, lower trip 2.54 mV) and is a clock
  late at VIN 1.32 V (resolve 11.1 ns); its VIN current exceeds 30 uA at ff,
  125 C (35.6-44.2 uA), at tt with VIN 1.32 V (35.6 uA) and at tt with
  best-case resistors (30.8 uA) (`make crossings` at e72fcfc, schematic,
  doc/crossings.md). At ss and 125 C it meets every
  comparator row.
- HI, LO and RST_N reach the controller through VDIG-level bridges in the
  benches, not yet through the drawn level shifter.
- The controller's next state does not fit one 10 ns clock: in the kit's
  stock OpenROAD flow it synthesises to 98,442 cells (1.52 mm2 of cells) with
  a worst setup slack of -169 ns at slow and -65 ns at fast after global
  routing, and the flow's detailed routing has not finished. Hold has
  positive slack at both corners.
- The controller's self-checking bench around the model fails 12 of its 65
  checks (segment phase and size, the resynchronisation cases, the recoveries
  into 10 mA, the locked falls); the reset test leaves no output unknown.
- The whole sign-off run takes about 88 minutes on 8 cores (CI of 27803c3).
