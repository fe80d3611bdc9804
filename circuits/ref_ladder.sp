* Reference ladder with soft start

* four ladder units in series
.subckt ref_ladder_rung4 a b vss
XR1 a n1 vss rppd w=2u l=12u b=0
XR2 n1 n2 vss rppd w=2u l=12u b=0
XR3 n2 n3 vss rppd w=2u l=12u b=0
XR4 n3 b vss rppd w=2u l=12u b=0
.ends ref_ladder_rung4

* soft-start switch and hold capacitor of one threshold
.subckt ref_ladder_filter tap out vss vin rst_b
XRS tap rs vss rppd w=1u l=77u b=0   ; 20 kOhm: with the ladder, VREF_L 0.45 V 0.38 us and 0.79 V 1.25 us after release at tt
XM1 rs rst_b out vin sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   ; series switch, open in reset, 2 kOhm at ss
XM2 out rst_b vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u   ; 8 uA at tt: empties the 3.5 pF in 0.35 us, about the POR release delay; a 40 ns reset takes 94 mV (tt); long L, low leakage hot
XC1 out vss cap_cmim w=48u l=48u   ; 3.5 pF hold and kick filter
.ends ref_ladder_filter

.subckt ref_ladder VREF VIN VSS RST_N VREF_H VREF_L VPOR

* reset inverter
XM1 rst_b RST_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM2 rst_b RST_N VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* ladder, 1.59 kOhm units (w 2 um, l 12 um, 24 um2 each for the 0.1% ratio):
* 50 units plus the 100 Ohm source make 50.06
* top, 16.5 units
XT1 VREF t1 VSS ref_ladder_rung4
XT2 t1 t2 VSS ref_ladder_rung4
XT3 t2 t3 VSS ref_ladder_rung4
XT4 t3 t4 VSS ref_ladder_rung4
XTH1 t4 tap_h VSS rppd w=2u l=12u b=0   ; half unit, two in parallel
XTH2 t4 tap_h VSS rppd w=2u l=12u b=0

* window, a quarter unit (6 mV), four in parallel
XRW1 tap_h tap_l VSS rppd w=2u l=12u b=0
XRW2 tap_h tap_l VSS rppd w=2u l=12u b=0
XRW3 tap_h tap_l VSS rppd w=2u l=12u b=0
XRW4 tap_h tap_l VSS rppd w=2u l=12u b=0

* middle, 16.5 units
XM1_1 tap_l m1 VSS ref_ladder_rung4
XM1_2 m1 m2 VSS ref_ladder_rung4
XM1_3 m2 m3 VSS ref_ladder_rung4
XM1_4 m3 m4 VSS ref_ladder_rung4
XMH1 m4 VPOR VSS rppd w=2u l=12u b=0   ; half unit, two in parallel
XMH2 m4 VPOR VSS rppd w=2u l=12u b=0

* bottom, 16.75 units
XB1 VPOR b1 VSS ref_ladder_rung4
XB2 b1 b2 VSS ref_ladder_rung4
XB3 b2 b3 VSS ref_ladder_rung4
XB4 b3 b4 VSS ref_ladder_rung4
XRT1 b4 b5 VSS rppd w=2u l=12u b=0   ; three quarters, three in series
XRT2 b5 b6 VSS rppd w=2u l=12u b=0   ; beside one unit
XRT3 b6 VSS VSS rppd w=2u l=12u b=0
XRT4 b4 VSS VSS rppd w=2u l=12u b=0

* soft start
XFH tap_h VREF_H VSS VIN rst_b ref_ladder_filter
XFL tap_l VREF_L VSS VIN rst_b ref_ladder_filter

.ends ref_ladder
