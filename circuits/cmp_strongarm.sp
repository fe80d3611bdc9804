* StrongARM comparator, NMOS input

.subckt cmp_strongarm VIN VSS CLK INP INN OUTP OUTN

* clock inverter, VDIG levels in
XMCN clkb CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMCP clkb CLK VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* tail, on while CLK is low
XM0 tail clkb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* input pair
XM1 xp INP tail VSS sg13_lv_nmos w=10u l=1.5u ng=2 as=1.45p ad=1.45p ps=10.58u pd=10.58u   ; W.L 15 um2 for 1 mV sigma
XM2 xn INN tail VSS sg13_lv_nmos w=10u l=1.5u ng=2 as=1.45p ad=1.45p ps=10.58u pd=10.58u   ; W.L 15 um2 for 1 mV sigma

* cross-coupled pair
XM3 on op xp VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM4 op on xn VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM5 on op VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM6 op on VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* reset, while CLK is high
XM7 op clkb VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM8 on clkb VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM9 xp clkb VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM10 xn clkb VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* output buffers, equal loads on both latch nodes
XM11 opb op VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM12 opb op VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM13 onb on VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM14 onb on VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM15 OUTP opb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM16 OUTP opb VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM17 OUTN onb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM18 OUTN onb VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

.ends cmp_strongarm
