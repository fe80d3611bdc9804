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
fe53ae6 (schematic), unless the row names another run. Min and max are over
the three corners and, where the row samples it, three fixed mismatch seeds.

| parameter | condition | min | typ (tt) | max | limit | unit |
|---|---|---|---|---|---|---|
| output ripple, p-p | VIN 1.1 V with 50 mV p-p at 1 MHz, 2 mA, burst mode on, after LOCK | 7.41 | 7.41 | 7.45 | 12 | mV |
| mean VOUT error | same condition | 1.63 | | 2.08 | 25 | mV |
| time to LOCK after release | same condition | 2.36 | | 2.40 | 3.5 | us |
| VOUT, dropout | VIN 0.95 V, 10 mA, slow, -40 and 125 C | 0.7875 | | 0.7886 | >= 0.78 | V |
| undershoot | load 1 to 5 mA in 100 ns, VIN 1.1 V | 30.0 | 35.1 | 53.7 | 80 | mV |
| overshoot after that step | same | 0 | 11.1 | 11.1 | 40 | mV |
| mean VOUT | 0.2-10 mA, VIN 1.0-1.32 V, 3 mismatch seeds | 0.7852 | | 0.8040 | 0.775-0.825 | V |
| VOUT p-p at DC | same runs, over whole limit cycles | 0.005 | | 5.12 | 12 | mV |
| start-up, POR release to within 10 mV | 0.2 and 10 mA | 0.85 | 1.01 | 1.66 | 2 | us |
| start-up overshoot | 0.2 and 10 mA | 0.06 | 0.35 | 6.65 | 40 | mV |
| overshoot after release at count 0 | VOUT and thresholds at final, 0.2 and 10 mA | 0.002 | | 28.0 | 40 | mV |
| quiescent current from VIN | 0.2 mA, tt, gate buffers included, load and logic excluded | | 29.52 | | 60 | uA |
| POR release, VIN rising | -40 and 125 C | 0.860 | | 0.883 | 0.70-0.93 | V |

Of the 36 mean-VOUT runs, 11 print no mean: the light-load limit cycle takes
0.7-1 us, so the 1.6 us run holds fewer than two whole cycles after the
recovery (Known limits).

### Quiescent current and temperature

The quiescent current row is stated at tt, 25 C: 29.52 uA from VIN at 0.2 mA,
of which the two comparator halves with their latches draw 28.99 uA
(cmp bench, same run). The gate buffers are one inverter on VIN driven from
VDIG, so with VIN above VDIG their PMOS is not fully off and each on-unit's
buffer carries a crow-bar current. For all 128 units at VIN 1.32 V and VDIG
1.08 V it is 1.9 uA at tt, 26 uA at tt and 125 C, and 106 uA at ff and 125 C
(array block runs, schematic). At 125 C and fast silicon that crow-bar alone
is above the 60 uA quiescent budget; the row itself is met at its stated
condition.

### Burst mode on and off

With BURST_EN = 0 (`make ripple-nlsc`, commit f6a11dd, the same top level as
the CI run above, schematic) the ripple is 7.63 (tt), 7.77 (slow) and 7.72 mV
(fast), against 7.41, 7.44 and 7.45 mV with burst mode on. Burst mode buys
0.21-0.33 mV at every corner with LOCK held. The stretch target of 6 mV is not
met.

![ripple at the three corners](ds_ripple.png)

## Start-up and power sequencing

The POR holds the controller in reset until VIN passes 0.86-0.88 V and VDIG is
present. The comparator latches clear to "VOUT below", the thresholds ramp
behind the ladder's soft start, and the controller follows the ramp with small
steps until VOUT first meets it. VOUT then settles within 2 us of the release
at every corner and both loads.

When VDIG comes up 1 us after VIN (vdig_late bench), the control lines sit at
0 V while VDIG is absent and no unit conducts. VOUT stayed at or below 0.639 V
(slow) and 0.797 V (fast), and RST_N rose 0.464 and 0.279 us after VDIG passed
half its level. The POR's VDIG sense trips at 0.52-0.58 V, so with VDIG rising
slowly (20 us) the controller can leave reset before VDIG is at half its level
(Known limits).

![start-up](ds_startup.png)

![load step](ds_loadstep.png)

![mean VOUT against load and VIN](ds_regulation.png)

## Layout

The switch array is drawn in Magic from the kit's device generators
(`layout/sw_array.tcl`, `make layout`), clean in DRC and LVS, and its on
resistance is signed off on the extracted array (`signoff/sw_array.toml`).
The top-level benches above still simulate the schematic array.

![switch array layout](sw_array_layout.png)

## Known limits

Every row that is not met or not yet measured is listed with its best figure
in `signoff/pending`, which CI prints. In short:

- The mean VOUT and the DC p-p print no figure in 11 of the 36 runs (light
  load), and the figures that exist come from the schematic array.
- VOUT is sensed at the port: with 1 ohm to the load, the load sees 787 mV at
  10 mA and VIN 1.0 V.
- Burst mode buys 0.2-0.3 mV; the 6 mV stretch target is missed, and the
  segment's resynchronisation to a changed ripple frequency misses its bounds
  on the controller bench.
- The comparator's preamplifier has little headroom at VIN 0.95 V and 125 C,
  and misses its resolve and offset rows at those crossings.
- HI, LO and RST_N reach the controller through VDIG-level bridges in the
  benches, not yet through the drawn level shifter.
- The controller's next state does not fit one 10 ns clock in synthesis.
- The whole sign-off run takes about 95 minutes on 8 cores.
