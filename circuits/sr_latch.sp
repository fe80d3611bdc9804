* NAND set-reset latch with clear

.subckt sr_latch VIN VSS S_N R_N CLR_N Q QN

* clear inverter
XM1 clr CLR_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM2 clr CLR_N VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* Q = not(S_N.QN + CLR), so the clear wins over a set
XM3 Q S_N nq1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u   ; two-stack, twice the width
XM4 nq1 QN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM5 Q clr VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM6 pq1 S_N VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM7 pq1 QN VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM8 Q clr pq1 VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* QN = not(R_N.Q.CLR_N)
XM9 QN R_N nn1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.261p ad=0.261p ps=2.38u pd=2.38u   ; three-stack, three times the width
XM10 nn1 Q nn2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.261p ad=0.261p ps=2.38u pd=2.38u
XM11 nn2 CLR_N VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.261p ad=0.261p ps=2.38u pd=2.38u
XM12 QN R_N VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM13 QN Q VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM14 QN CLR_N VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

.ends sr_latch
