* Power switch unit
.subckt sw_unit VIN VOUT SW VSS wsw=5.6u

* input inverter, SW at VDIG levels
XMN1 N1 SW VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* long L, narrow: crow-bar under 0.12 uA at SW 1.08 V, VIN 1.32 V, ff 125 C
XMP1 N1 SW VIN VIN sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* middle inverter
XMN2 N2 N1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP2 N2 N1 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

* gate driver, scaled with the switch
* wsw/12 and wsw/6: gate edges under 0.2 ns at ss, 0.95 V
XMN3 GATE N2 VSS VSS sg13_lv_nmos w={max(wsw/12,0.15u)} l=0.13u ng=1
+ as={max(wsw/12,0.15u)*0.29u} ad={max(wsw/12,0.15u)*0.29u}
+ ps={2*(max(wsw/12,0.15u)+0.29u)} pd={2*(max(wsw/12,0.15u)+0.29u)}
XMP3 GATE N2 VIN VIN sg13_lv_pmos w={max(wsw/6,0.15u)} l=0.13u ng=1
+ as={max(wsw/6,0.15u)*0.29u} ad={max(wsw/6,0.15u)*0.29u}
+ ps={2*(max(wsw/6,0.15u)+0.29u)} pd={2*(max(wsw/6,0.15u)+0.29u)}

* power switch, bulk on VIN
* 5.6 um: 0.56 mA at VSD 0.3 V, tt; 1.4 um fine is one finger
XMSW VOUT GATE VIN VIN sg13_lv_pmos w={wsw} l=0.13u ng={max(floor(wsw/1.4u+0.5),1)}
+ as={wsw*0.29u} ad={wsw*0.29u}
+ ps={2*(wsw+max(floor(wsw/1.4u+0.5),1)*0.29u)} pd={2*(wsw+max(floor(wsw/1.4u+0.5),1)*0.29u)}
.ends sw_unit
