* Preamplified clocked comparator

.subckt cmp_strongarm VIN VSS CLK INP INN VBN OUTP OUTN

* continuous preamplifier
* Input pair at 64 um2 per device, 0.49 mV sigma each from the kit's 3.9 mV.um,
* 0.69 mV for the pair. W/L 16 at 2.8 uA keeps it near weak inversion (gm/I
* about 21/V), so the gain is 21/V times the load drop: 7 at tt. The drop
* stays near 0.32 V, so the pair and the latch keep headroom at VIN 0.95 V.
* Its channel charge stays put; the latch's kick on dp and dn reaches the
* inputs only through Cgd (15 fF overlap for W 32 um), which sets W.
XM1 dp INP src VSS sg13_lv_nmos w=32u l=2u ng=4 as=6.96p ad=4.64p ps=17.74u pd=1.16u
XM2 dn INN src VSS sg13_lv_nmos w=32u l=2u ng=4 as=6.96p ad=4.64p ps=17.74u pd=1.16u
XRP VIN dp VSS rppd w=0.5u l=24u b=8   ; 440 squares, 114 kOhm: tau near 4 ns with 35 fF
XRN VIN dn VSS rppd w=0.5u l=24u b=8   ; matches XRP
* tail, three units of the bias diode: 5.6 uA at tt
XMT src VBN VSS VSS sg13_lv_nmos w=6u l=2u ng=2 as=1.74p ad=0.87p ps=7.16u pd=0.58u

* starved-tail sense
* With both inputs below the pair's threshold the tail pulls src near VSS,
* this device turns on and pulls dn 50-140 mV below dp: the latch then
* reads INN above INP. Once the pair carries the tail current, src rises
* (0.55 V at tt with 0.8 V inputs) and the device is off by exp(-0.55 V/UT).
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
