* Reference ladder with soft start

* six ladder units in series
.subckt ref_ladder_rung6 a b vss
XR1 a n1 vss rppd w=2u l=2.8u b=0
XR2 n1 n2 vss rppd w=2u l=2.8u b=0
XR3 n2 n3 vss rppd w=2u l=2.8u b=0
XR4 n3 n4 vss rppd w=2u l=2.8u b=0
XR5 n4 n5 vss rppd w=2u l=2.8u b=0
XR6 n5 b vss rppd w=2u l=2.8u b=0
.ends ref_ladder_rung6

* soft-start switch and hold capacitor of one threshold
.subckt ref_ladder_filter tap out vss vin rst_b
XM1 tap rst_b out vin sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   ; series switch, open in reset, 2 kOhm at ss
XM2 out rst_b vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; long L, low leakage hot
XC1 out vss cap_cmim w=48u l=48u   ; 3.5 pF, ramp tau 140 ns with the ladder (taps share it)
.ends ref_ladder_filter

.subckt ref_ladder VREF VIN VSS RST_N VREF_H VREF_L VPOR

* reset inverter
XM1 rst_b RST_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM2 rst_b RST_N VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* ladder, 400 Ohm units: 200 units plus the 100 Ohm source make 200.25
* top, 66 units
XT1 VREF t1 VSS ref_ladder_rung6
XT2 t1 t2 VSS ref_ladder_rung6
XT3 t2 t3 VSS ref_ladder_rung6
XT4 t3 t4 VSS ref_ladder_rung6
XT5 t4 t5 VSS ref_ladder_rung6
XT6 t5 t6 VSS ref_ladder_rung6
XT7 t6 t7 VSS ref_ladder_rung6
XT8 t7 t8 VSS ref_ladder_rung6
XT9 t8 t9 VSS ref_ladder_rung6
XT10 t9 t10 VSS ref_ladder_rung6
XT11 t10 tap_h VSS ref_ladder_rung6

* window, one unit (6 mV)
XRW tap_h tap_l VSS rppd w=2u l=2.8u b=0

* middle, 66.25 units
XM1_1 tap_l m1 VSS ref_ladder_rung6
XM1_2 m1 m2 VSS ref_ladder_rung6
XM1_3 m2 m3 VSS ref_ladder_rung6
XM1_4 m3 m4 VSS ref_ladder_rung6
XM1_5 m4 m5 VSS ref_ladder_rung6
XM1_6 m5 m6 VSS ref_ladder_rung6
XM1_7 m6 m7 VSS ref_ladder_rung6
XM1_8 m7 m8 VSS ref_ladder_rung6
XM1_9 m8 m9 VSS ref_ladder_rung6
XM1_10 m9 m10 VSS ref_ladder_rung6
XM1_11 m10 m11 VSS ref_ladder_rung6
XRQ1 m11 VPOR VSS rppd w=2u l=2.8u b=0   ; quarter unit, four in parallel
XRQ2 m11 VPOR VSS rppd w=2u l=2.8u b=0
XRQ3 m11 VPOR VSS rppd w=2u l=2.8u b=0
XRQ4 m11 VPOR VSS rppd w=2u l=2.8u b=0

* bottom, 66.75 units
XB1 VPOR b1 VSS ref_ladder_rung6
XB2 b1 b2 VSS ref_ladder_rung6
XB3 b2 b3 VSS ref_ladder_rung6
XB4 b3 b4 VSS ref_ladder_rung6
XB5 b4 b5 VSS ref_ladder_rung6
XB6 b5 b6 VSS ref_ladder_rung6
XB7 b6 b7 VSS ref_ladder_rung6
XB8 b7 b8 VSS ref_ladder_rung6
XB9 b8 b9 VSS ref_ladder_rung6
XB10 b9 b10 VSS ref_ladder_rung6
XB11 b10 b11 VSS ref_ladder_rung6
XRT1 b11 b12 VSS rppd w=2u l=2.8u b=0   ; three quarters, three in series
XRT2 b12 b13 VSS rppd w=2u l=2.8u b=0   ; beside one unit
XRT3 b13 VSS VSS rppd w=2u l=2.8u b=0
XRT4 b11 VSS VSS rppd w=2u l=2.8u b=0

* soft start
XFH tap_h VREF_H VSS VIN rst_b ref_ladder_filter
XFL tap_l VREF_L VSS VIN rst_b ref_ladder_filter

.ends ref_ladder
