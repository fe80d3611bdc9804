* Power-on reset

.subckt por VIN VDIG VSS VPOR RST_N

* VIN divider
XRT1 VIN rt1 VSS rppd w=0.5u l=77u b=0  $ 40 kohm units, 1 uA at 1.1 V
XRT2 rt1 rt2 VSS rppd w=0.5u l=77u b=0
XRT3 rt2 rt3 VSS rppd w=0.5u l=77u b=0
XRT4 rt3 rt4 VSS rppd w=0.5u l=77u b=0
XRT5 rt4 rt5 VSS rppd w=0.5u l=77u b=0
XRT6 rt5 rt6 VSS rppd w=0.5u l=77u b=0
XRT7 rt6 rt7 VSS rppd w=0.5u l=77u b=0
XRT8 rt7 rt8 VSS rppd w=0.5u l=77u b=0
XRT9 rt8 rt9 VSS rppd w=0.5u l=77u b=0
XRT10 rt9 rt10 VSS rppd w=0.5u l=77u b=0
XRT11 rt10 rt11 VSS rppd w=0.5u l=77u b=0
XRT12 rt11 rt12 VSS rppd w=0.5u l=77u b=0
XRT13 rt12 DIV VSS rppd w=0.5u l=77u b=0

XRL1 DIV rl1 VSS rppd w=0.5u l=77u b=0  $ 12 of 25 units: 0.833 V rising
XRL2 rl1 rl2 VSS rppd w=0.5u l=77u b=0
XRL3 rl2 rl3 VSS rppd w=0.5u l=77u b=0
XRL4 rl3 rl4 VSS rppd w=0.5u l=77u b=0
XRL5 rl4 rl5 VSS rppd w=0.5u l=77u b=0
XRL6 rl5 rl6 VSS rppd w=0.5u l=77u b=0
XRL7 rl6 rl7 VSS rppd w=0.5u l=77u b=0
XRL8 rl7 rl8 VSS rppd w=0.5u l=77u b=0
XRL9 rl8 rl9 VSS rppd w=0.5u l=77u b=0
XRL10 rl9 rl10 VSS rppd w=0.5u l=77u b=0
XRL11 rl10 rl11 VSS rppd w=0.5u l=77u b=0
XRL12 rl11 HYS VSS rppd w=0.5u l=77u b=0

XRH1 HYS rh1 VSS rppd w=0.5u l=77u b=0  $ 14 of 27 units: 0.771 V falling
XRH2 rh1 VSS VSS rppd w=0.5u l=77u b=0
XMHY HYS BADX VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ shorts 2 units below trip, Ron 2% of one

* Bias current (VIN - VSG) / R
XMPB PB PB VIN VIN sg13_lv_pmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ mirror reference, L 2 um
XRB1 PB rb1 VSS rppd w=0.5u l=77u b=4  $ 1 Mohm in five serpentines: 0.6 uA at 1.1 V
XRB2 rb1 rb2 VSS rppd w=0.5u l=77u b=4
XRB3 rb2 rb3 VSS rppd w=0.5u l=77u b=4
XRB4 rb3 rb4 VSS rppd w=0.5u l=77u b=4
XRB5 rb4 VSS VSS rppd w=0.5u l=77u b=4

* Comparator, PMOS pair at 0.4 V
XMPT TAIL PB VIN VIN sg13_lv_pmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ tail I_b/2
XMP1 DM DIV TAIL TAIL sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ W.L 4 um2, sigma 2 mV, weak inversion
XMP2 OA VPOR TAIL TAIL sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ W.L 4 um2, sigma 2 mV, weak inversion
XMN1 DM DM VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ W.L 4 um2 mirror
XMN2 OA DM VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ W.L 4 um2 mirror

* Gain stage, fault is high
XMP3 BADX PB VIN VIN sg13_lv_pmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ load I_b/4, also wins at low VIN
XMN3 BADX OA VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ sinks 2x the load at balance

* Undervoltage clamp
XMPU UVOK VSS VIN VIN sg13_lv_pmos w=0.15u l=10u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ overtakes the stack above ~0.6 V
XMNU1 UVOK VIN U1 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ lower VTN wins at low VIN
XMNU2 U1 VIN U2 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ stack of 8, W/L 1/533
XMNU3 U2 VIN U3 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ stack of 8, W/L 1/533
XMNU4 U3 VIN U4 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ stack of 8, W/L 1/533
XMNU5 U4 VIN U5 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ stack of 8, W/L 1/533
XMNU6 U5 VIN U6 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ stack of 8, W/L 1/533
XMNU7 U6 VIN U7 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ stack of 8, W/L 1/533
XMNU8 U7 VIN VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ stack of 8, W/L 1/533
XMPUI UVB UVOK VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ inverter
XMNUI UVB UVOK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ inverter

* VDIG sense: VDIG/2 against the POR tap, so VDIG must pass 0.8 V
* A gate stack on VDIG tripped at 0.52-0.58 V, below half of the 1.32 V supply.
XRV1 VDIG rv1 VSS rppd w=0.5u l=77u b=4  $ 1 Mohm in five serpentines over 1 Mohm: 0.6 uA from VDIG at 1.2 V
XRV2 rv1 rv2 VSS rppd w=0.5u l=77u b=4
XRV3 rv2 rv3 VSS rppd w=0.5u l=77u b=4
XRV4 rv3 rv4 VSS rppd w=0.5u l=77u b=4
XRV5 rv4 DIVD VSS rppd w=0.5u l=77u b=4
XRV6 DIVD rv6 VSS rppd w=0.5u l=77u b=4
XRV7 rv6 rv7 VSS rppd w=0.5u l=77u b=4
XRV8 rv7 rv8 VSS rppd w=0.5u l=77u b=4
XRV9 rv8 rv9 VSS rppd w=0.5u l=77u b=4
XRV10 rv9 VSS VSS rppd w=0.5u l=77u b=4
XMPTV TAILV PB VIN VIN sg13_lv_pmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ tail I_b/2, as the VIN comparator
XMPV1 DMV DIVD TAILV TAILV sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ W.L 4 um2, sigma 2 mV: 4 mV of VDIG
XMPV2 OAV VPOR TAILV TAILV sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ matches XMPV1
XMNV1 DMV DMV VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ W.L 4 um2 mirror
XMNV2 OAV DMV VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ W.L 4 um2 mirror
XMPV3 VDB PB VIN VIN sg13_lv_pmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ load I_b/4: VDIG low is a fault
XMNV3 VDB OAV VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ sinks 2x the load at balance

* All conditions good
XMP5A G1 BADX VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ NOR3
XMP5B G2 UVB G1 VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ NOR3
XMP5C GOOD VDB G2 VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ NOR3
XMN5A GOOD BADX VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ NOR3
XMN5B GOOD UVB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ NOR3
XMN5C GOOD VDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ NOR3
XMP6 BAD GOOD VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ inverter
XMN6 BAD GOOD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ inverter

* Release delay
XRD1 GOOD rd1 VSS rppd w=0.5u l=77u b=3  $ 470 kohm in three serpentines with 1 pF: 0.33 us to VIN/2
XRD2 rd1 rd2 VSS rppd w=0.5u l=77u b=3
XRD3 rd2 DLY VSS rppd w=0.5u l=77u b=3
XCD DLY VSS cap_cmim w=25.8u l=25.8u  $ 1 pF
XMND DLY BAD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ fast discharge on a fault

* Output gate and driver
XMP7A RSTB DLY VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ NAND2
XMP7B RSTB GOOD VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ NAND2
XMN7A RSTB DLY N7 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ NAND2
XMN7B N7 GOOD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ NAND2
XMP8 RST_N RSTB VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ 20 fF + 4 gates in < 1 ns
XMN8 RST_N RSTB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ 20 fF + 4 gates in < 1 ns

.ends por
