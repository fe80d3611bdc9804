level_up: delay of both edges, static current in both states, output with VIN absent

.include ../circuits/level_up.sp

.param vdd=1.1 vdig=1.2

* Supplies; the shifter's pins through zero-volt sensors
* VIN stays at vdd for 60 ns, then collapses to 0 over 200 ns
VVIN vin 0 PWL(0 {vdd} 60n {vdd} 260n 0)
VVDIG vdig 0 {vdig}
VSVIN vin vin_dut 0
VSVDIG vdig vdig_dut 0

* Drive IN from the weakest VIN-domain latch output (QN of sr_latch: 0.5 um
* PMOS up, three stacked 0.9 um NMOS down, shown here as one 0.3 um NMOS)
* with 100 ps edges at its input: IN rises at 2 ns, falls at 22 ns and rises
* at 42 ns, then follows VIN down as the latch's supply collapses
VDRV drv 0 PWL(0 {vdd} 2n {vdd} 2.1n 0 22n 0 22.1n {vdd} 42n {vdd} 42.1n 0)
XMDP in drv vin vin sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMDN in drv 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
CWIN in 0 5f

* Shifter under test, 15 fF of wire and input buffer on its output
XDUT in out vin_dut vdig_dut 0 level_up
COUT out 0 15f

* Second shifter: VIN absent throughout while VDIG rises from 0 in 100 ns,
* its input from a driver without supply
VVDIG2 vdig2 0 PWL(0 0 100n {vdig})
XMDP2 in2 0 0 0 sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMDN2 in2 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
CWIN2 in2 0 5f
XDUT2 in2 out2 0 vdig2 0 level_up
COUT2 out2 0 15f

.control
save v(vin) v(vdig) v(in) v(out) v(out2) i(vsvin) i(vsvdig)
tran 10p 400n 0 50p

* Read the levels from the saved nodes
let hvin = v(vin)[0]/2
let hvdig = v(vdig)[0]/2

* Measure the delay of both edges, IN at VIN/2 to OUT at VDIG/2
meas tran tin_r when v(in)=$&hvin rise=1 td=1n
meas tran tout_r when v(out)=$&hvdig rise=1 td=1n
meas tran tin_f when v(in)=$&hvin fall=1 td=21n
meas tran tout_f when v(out)=$&hvdig fall=1 td=21n
let delay_rise_ns = (tout_r - tin_r)*1e9
let delay_fall_ns = (tout_f - tin_f)*1e9
let delay_ns = max(delay_rise_ns, delay_fall_ns)

* Average the shifter's supply currents once settled in each state
meas tran ivin_h avg i(vsvin) from=10n to=20n
meas tran ivdig_h avg i(vsvdig) from=10n to=20n
meas tran ivin_l avg i(vsvin) from=30n to=40n
meas tran ivdig_l avg i(vsvdig) from=30n to=40n
let ivin_high_ua = ivin_h*1e6
let ivdig_high_ua = ivdig_h*1e6
let ivin_low_ua = ivin_l*1e6
let ivdig_low_ua = ivdig_l*1e6
let istatic_high_ua = ivin_high_ua + ivdig_high_ua
let istatic_low_ua = ivin_low_ua + ivdig_low_ua
let istatic_ua = max(istatic_high_ua, istatic_low_ua)

* Read the output levels in both states
meas tran out_high_v find v(out) at=20n
meas tran out_low_v find v(out) at=40n

* Find where OUT falls as VIN collapses with IN high, and OUT without VIN
meas tran t_drop when v(out)=$&hvdig fall=1 td=60n
meas tran vin_drop_v find v(vin) at=$&t_drop
meas tran out_collapse_max max v(out) from=300n to=400n
meas tran out_powerup_max max v(out2) from=0 to=400n
let out_vin_absent_v = max(out_collapse_max, out_powerup_max)
let out_collapse_v = out_collapse_max
let out_powerup_v = out_powerup_max

echo delay_rise_ns = $&delay_rise_ns
echo delay_fall_ns = $&delay_fall_ns
echo delay_ns = $&delay_ns
echo ivin_high_ua = $&ivin_high_ua
echo ivdig_high_ua = $&ivdig_high_ua
echo ivin_low_ua = $&ivin_low_ua
echo ivdig_low_ua = $&ivdig_low_ua
echo istatic_ua = $&istatic_ua
echo out_high_v = $&out_high_v
echo out_low_v = $&out_low_v
echo vin_drop_v = $&vin_drop_v
echo out_collapse_v = $&out_collapse_v
echo out_powerup_v = $&out_powerup_v
echo out_vin_absent_v = $&out_vin_absent_v
.endc

.end
