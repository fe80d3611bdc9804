* Level shifter, VIN logic up to VDIG logic

* IN is a full-swing VIN-domain signal; OUT is the same level at 0 / VDIG.
* A cross-coupled PMOS pair on VDIG is flipped by two NMOS pull-downs whose
* gates see only VIN levels, so no gate in the VDIG domain sits at a VIN high
* and neither state carries a static current. Without VIN both pull-downs are
* off, a weak PMOS with its gate on VIN raises VA, and MND holds XB low, so MP1
* holds XA at VDIG: OUT defaults low, and RST_N keeps the controller in reset,
* even while VDIG ramps and IN floats.
*
* Device currents that set the sizes (L 0.13 um, per um of width):
*   NMOS at VGS 0.95 V, VDS 0.66 V: 127 uA (ss, -40 C), 145 uA (sf, -40 C)
*   PMOS at VSG 1.32 V, VSD 0.66 V: 200 uA (ss, -40 C), 266 uA (sf, -40 C)

.subckt level_up IN OUT VIN VDIG VSS

* Invert the input on VIN for the complementary pull-down
XMIP INB IN VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ drives MN2, about 2 fF, in 30 ps at 0.95 V once IN has crossed
XMIN INB IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ half the PMOS: input threshold near VIN/2

* Pull down the side that the input selects; gates at VIN levels only
XMN1 XA IN VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.725p ad=0.725p ps=5.58u pd=5.58u  $ 320 uA at ss against 100 uA of MP1: 3.2x (sf 2.7x)
XMN2 XB INB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ fights only the weak MP2: 130 uA pulls XB, about 3 fF, down in 20 ps

* Hold the state with the cross-coupled pair on VDIG; MP1 strong, MP2 weak
XMP1 XA XB VDIG VDIG sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ 100 uA lifts XA, about 6 fF, in 40 ps on the falling edge
XMP2 XB XA VDIG VDIG sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ only turns MP1 off, so MN2 flips it easily; L 0.3 um slows XB on a VDIG ramp

* Sense VIN on VDIG: VA high only while VIN is absent
XMPA VA VIN VDIG VDIG sg13_lv_pmos w=0.15u l=2u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ 1 uA with VIN at 0; 41-93 nA (ff, -40/125 C) at VSG 0.37 V, the only static current; L 10 um drew VA below VSS on a VDIG ramp
XMNA VA VIN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ holds VA within mV of VSS against MPA once VIN passes VTN

* Default OUT low while VIN is absent: pull XB down so that MP1 lifts XA
XMND XB VA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ W/L 2.3 against MP2's 0.5: XB stays low through a VDIG ramp with IN floating

* Drive the controller's input and 15 fF of wire
XMOP OUT XA VDIG VDIG sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ 200 uA into 15 fF: 45 ps to VDIG/2 at ss, 100 ps with XA's fall
XMON OUT XA VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ 150 uA at VGS 1.08 V (ss): 55 ps, 135 ps behind XA's slower rise through MP1

.ends level_up
