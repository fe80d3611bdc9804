tinrail switch array bench
.include ../circuits/sw_array.sp

.param vdd=1.1 vdig=1.2

* supplies through 0.1 ohm
Vin1 sup1 0 {vdd}
Rin1 sup1 vin1 0.1
Vin2 sup2 0 {vdd}
Rin2 sup2 vin2 0.1

* array 1: one unit at a time, VOUT forced through 1 ohm
* 0.8 V for leakage, VIN - 0.3 V for unit current, VIN for buffer charge
Vf vf 0 PWL(0 0.8 3n 0.8 4n {vdd-0.3} 30n {vdd-0.3} 31n {vdd})
Rf vf vout1 1
X1 vin1 vout1 0 sw0 swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff
+ swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff
+ swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff
+ swoff swoff sw48 swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff
+ swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff
+ swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff
+ swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff
+ swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff swoff
+ swoff swoff sw_array

* fine unit 0: on 6 ns to 14 ns
Vsw0 drv0 0 PWL(0 0 6n 0 6.1n {vdig} 14n {vdig} 14.1n 0)
Rsw0 drv0 wire0 100
Cw0 wire0 0 20f
Vs0 wire0 sw0 0

* coarse unit 48: on 18 ns to 28 ns at VSD 0.3 V, 33 ns to 38 ns at VSD 0
Vsw48 drv48 0 PWL(0 0 18n 0 18.1n {vdig} 28n {vdig} 28.1n 0 33n 0 33.1n {vdig} 38n {vdig} 38.1n 0)
Rsw48 drv48 wire48 100
Cw48 wire48 0 20f
Vs48 wire48 sw48 0

* idle lines
Vswoff offdrv 0 0
Rswoff offdrv swoff 100

* array 2: all units on, 10 mA into the output capacitor
X2 vin2 vout2 0 swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon
+ swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon
+ swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon
+ swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon
+ swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon
+ swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon
+ swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon sw_array
Vswon ondrv 0 {vdig}
Rswon ondrv swon 100
Cout vout2 esr 4.7n
Resr esr 0 50m
Iload vout2 0 10m

* arrays 3 and 4: every unit on, VOUT at VIN so that the switches carry nothing;
* the VIN current is the gate buffers' crow-bar at the two crossed supplies
Vin3 vin3 0 1.32
X3 vin3 vin3 0 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3
+ swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3
+ swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3
+ swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3
+ swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3
+ swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3
+ swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3
+ swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3 swon3
+ swon3 swon3 sw_array
Vsw3 swon3 0 1.08
Vin4 vin4 0 0.95
X4 vin4 vin4 0 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4
+ swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4
+ swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4
+ swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4
+ swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4
+ swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4
+ swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4
+ swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4 swon4
+ swon4 swon4 sw_array
Vsw4 swon4 0 1.32

.control
set num_threads=1
save i(vin3) i(vin4) i(vin1) i(vf) i(vs48) v(sw48) v(x1.xu48.gate) v(vin2) v(vout2) v(sup1) v(drv48)
tran 10p 45n 0 20p

* supply levels as run
meas tran vddrun avg v(sup1) from=0 to=1n
meas tran vdigrun max v(drv48) from=0 to=45n

* leakage and baseline
meas tran ileak avg i(vin1) from=2n to=3n
meas tran ibase avg i(vf) from=5n to=6n
meas tran ifine avg i(vf) from=12n to=14n
meas tran icoarse avg i(vf) from=26n to=28n
let i_leak_ua = -ileak*1e6
let i_fine_ma = (ifine-ibase)*1e3
let i_coarse_ma = (icoarse-ibase)*1e3

* turn-on delay, to 90 percent of the unit current
let half = vdigrun/2
let i90 = ibase+0.9*(icoarse-ibase)
meas tran tsw when v(sw48)=$&half rise=1 td=17n
meas tran tdrain when i(vf)=$&i90 rise=1 td=18n
let ton_ns = (tdrain-tsw)*1e9

* turn-off delay, to 10 percent of the unit current
let i10 = ibase+0.1*(icoarse-ibase)
meas tran tswoff when v(sw48)=$&half fall=1 td=27n
meas tran tdoff when i(vf)=$&i10 fall=1 td=28n
let toff_ns = (tdoff-tswoff)*1e9

* gate edges, 10 to 90 percent of VIN
let g90 = 0.9*vddrun
let g10 = 0.1*vddrun
meas tran gf90 when v(x1.xu48.gate)=$&g90 fall=1 td=17n
meas tran gf10 when v(x1.xu48.gate)=$&g10 fall=1 td=17n
meas tran gr10 when v(x1.xu48.gate)=$&g10 rise=1 td=27n
meas tran gr90 when v(x1.xu48.gate)=$&g90 rise=1 td=27n
let gate_fall_ns = (gf10-gf90)*1e9
let gate_rise_ns = (gr90-gr10)*1e9

* input capacitance from the charge of one rising edge
meas tran qin integ i(vs48) from=17.9n to=22n
let cin_ff = qin/vdigrun*1e15

* charge from VIN per on/off cycle at VSD 0, idle leakage removed
meas tran ibin avg i(vin1) from=31.8n to=32.8n
meas tran ibf avg i(vf) from=31.8n to=32.8n
meas tran qin1 integ i(vin1) from=32.8n to=44.8n
meas tran qf integ i(vf) from=32.8n to=44.8n
let q_cycle_fc = -(qin1+qf-(ibin+ibf)*12n)*1e15

* all-on resistance
meas tran vinall avg v(vin2) from=40n to=45n
meas tran voutall avg v(vout2) from=40n to=45n
let r_all_ohm = (vinall-voutall)/10m

* crow-bar of all 128 gate buffers, VIN 1.32 V with SW 1.08 V, and VIN 0.95 V with SW 1.32 V
meas tran icb_hi avg i(vin3) from=40n to=45n
meas tran icb_lo avg i(vin4) from=40n to=45n
let crowbar_132_108_ua = -icb_hi*1e6
let crowbar_095_132_ua = -icb_lo*1e6

echo "crowbar_132_108_ua = $&crowbar_132_108_ua"
echo "crowbar_095_132_ua = $&crowbar_095_132_ua"
echo "i_fine_ma = $&i_fine_ma"
echo "i_coarse_ma = $&i_coarse_ma"
let coarse_fine_ratio = i_coarse_ma/i_fine_ma
echo "coarse_fine_ratio = $&coarse_fine_ratio"
echo "r_all_ohm = $&r_all_ohm"
echo "ton_ns = $&ton_ns"
echo "toff_ns = $&toff_ns"
echo "i_leak_ua = $&i_leak_ua"
echo "cin_ff = $&cin_ff"
echo "gate_fall_ns = $&gate_fall_ns"
echo "gate_rise_ns = $&gate_rise_ns"
echo "q_cycle_fc = $&q_cycle_fc"
.endc

.end
