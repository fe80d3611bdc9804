* Preamplified clocked comparator

.subckt cmp_strongarm VIN VSS CLK INP INN VBN OUTP OUTN

* continuous preamplifier
* Input pair at 65 um2 per device, 0.49 mV sigma each from the kit's 3.9 mV.um,
* 0.69 mV for the pair. W/L 9 at 2.8 uA stays near weak inversion, so the
* gain is gm/I times the load drop; against W/L 16 its VGS is about 20 mV
* higher, which lowers the common source (0.52 V at tt with 0.8 V inputs) and
* gives the pair that much more VDS at VIN 0.95 V. Its channel charge stays
* put; the latch's kick on dp and dn reaches the inputs through Cgd (11 fF
* overlap for W 24 um), which sets W: with W 32 um and this drop the kick was
* 1.10 mV at fast, with W 24 um 0.91 mV.
XM1 dp INP src VSS sg13_lv_nmos w=24u l=2.7u ng=4 as=5.22p ad=3.48p ps=13.74u pd=1.16u
XM2 dn INN src VSS sg13_lv_nmos w=24u l=2.7u ng=4 as=5.22p ad=3.48p ps=13.74u pd=1.16u
* The load drop follows VREF through the resistor ratio, not VIN, while the
* pair's common source is 0.8 V less its VGS. At VIN 0.95 V a 0.37 V drop
* (440 squares) left the pair 45 mV of VDS and a gain of 1.7 at tt; 0.27 V
* (312 squares) kept a gain of 5.4 there but raised dp and dn 0.1 V at every
* VIN, and the latch pair on them then gave 1.12 mV offset sigma (seeds 1-8,
* against 0.68 mV) and 30.3 uA. 0.33 V is the compromise: gain 4.8 at VIN
* 0.95 V and tt (pair VDS 100 mV), trips within 0.5 mV (cmp_probe).
XRP VIN dp VSS rppd w=0.5u l=23.75u b=7   ; 380 squares, 99 kOhm (440 made 114): 0.33 V at tt, tau near 3.5 ns with 35 fF
XRN VIN dn VSS rppd w=0.5u l=23.75u b=7   ; matches XRP
* tail, three units of the bias diode: 5.6 uA at tt
XMT src VBN VSS VSS sg13_lv_nmos w=6u l=2u ng=2 as=1.74p ad=0.87p ps=7.16u pd=0.58u

* starved-tail sense
* With both inputs below the pair's threshold the tail pulls src near VSS,
* this device turns on and pulls dn below dp (50-140 mV with the former
* 114 kOhm loads, about 0.87 of that with 99 kOhm, by hand): the latch then
* reads INN above INP. Once the pair carries the tail current, src rises
* (0.52 V at tt with 0.8 V inputs) and the device is off.
XMS dn VBN src VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* clock inverter, VDIG levels in
XMCN clkb CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; minimum inverter: drives the latch tail and four reset gates in about 0.1 ns
XMCP clkb CLK VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; twice the NMOS for equal edges; VDIG up to 1.32 V above VIN 0.95 V keeps it off while CLK is high

* latch tail, on while CLK is low
* L 0.5 um limits the current, so the input pair integrates longer before the
* cross-coupled pair takes over and their mismatch counts less.
XM20 tail clkb VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* latch input pair on the preamplifier outputs
* INP above INN leaves dn higher, so xp falls first and OUTN goes low.
* 2 um2 per device: 3.9 mV pair sigma. Its gate charge in triode kicks dp and
* dn at each decision (300 mV with a 4 um2 pair), and XM2's Cgd passes that
* to the threshold, so the area is no larger; W/L 8 for gm against the
* cross-coupled pair.
XM21 xp dn tail VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM22 xn dp tail VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* cross-coupled pair, L 0.5 um against mismatch
XM3 on op xp VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM4 op on xn VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM5 on op VIN VIN sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM6 op on VIN VIN sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* reset, while CLK is high
XM7 op clkb VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; small: precharges a few fF within the 5 ns reset half, little load on the latch
XM8 on clkb VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; matches XM7
XM9 xp clkb VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; precharges the input pair's drain, so no decision is left from the last clock
XM10 xn clkb VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; matches XM9

* output buffers, equal loads on both latch nodes
* First inverters at minimum size, so the latch nodes carry a small, equal load;
* second inverters sized to drive the SR latch's gates and wire in about 0.1 ns.
XM11 opb op VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM12 opb op VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM13 onb on VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM14 onb on VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM15 OUTP opb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM16 OUTP opb VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM17 OUTN onb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM18 OUTN onb VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

.ends cmp_strongarm
