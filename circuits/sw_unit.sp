* Power switch unit
.subckt sw_unit VIN VOUT SW VSS wsw=5.6u

* gate buffer, one inverter on VIN
* SW = 0 V leaves the gate at VIN, so an unpowered controller turns nothing on.
* NMOS wsw/12: coarse gate falls (unit on) in 0.08 ns at slow.
XMN GATE SW VSS VSS sg13_lv_nmos w={max(wsw/12,0.15u)} l=0.13u ng=1
+ as={max(wsw/12,0.15u)*0.29u} ad={max(wsw/12,0.15u)*0.29u}
+ ps={2*(max(wsw/12,0.15u)+0.29u)} pd={2*(max(wsw/12,0.15u)+0.29u)}
* PMOS wsw/6: gate rises in 0.10 ns at slow. While the unit is on its VSG is
* only VIN - VDIG: 128 units draw 2.1 uA at VIN 1.32 V, SW 1.08 V, fast corner.
XMP GATE SW VIN VIN sg13_lv_pmos w={max(wsw/6,0.15u)} l=0.13u ng=1
+ as={max(wsw/6,0.15u)*0.29u} ad={max(wsw/6,0.15u)*0.29u}
+ ps={2*(max(wsw/6,0.15u)+0.29u)} pd={2*(max(wsw/6,0.15u)+0.29u)}

* power switch, bulk on VIN
* 5.6 um: 0.56 mA at VSD 0.3 V, tt; 1.4 um fine is one finger
XMSW VOUT GATE VIN VIN sg13_lv_pmos w={wsw} l=0.13u ng={max(floor(wsw/1.4u+0.5),1)}
+ as={wsw*0.29u} ad={wsw*0.29u}
+ ps={2*(wsw+max(floor(wsw/1.4u+0.5),1)*0.29u)} pd={2*(wsw+max(floor(wsw/1.4u+0.5),1)*0.29u)}
.ends sw_unit
