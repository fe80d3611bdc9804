POR release on a slow VIN ramp, hysteresis, delay, VDIG gate and current

.param vdd=1.1 vdig=1.2
.param slope=66e3
.param tup={vdd/slope}
.param thold={tup+16u}
.param tstop={thold+(vdd-0.6)/slope}

.include ../circuits/ref_ladder.sp
.include ../circuits/por.sp

* VIN ramp at 1.32 V per 20 us, plateau, ramp down
VIN vin_src 0 PWL(0 0 {tup} {vdd} {thold} {vdd} {tstop} 0.6)
RVIN vin_src vin 0.1
VSENSE vin vin_por 0

* VDIG present, then absent for 1.4 us at the plateau and back over 10 us,
* slower than the release delay, so the release shows where the sense trips
VDIG vdig_src 0 PWL(0 {vdig} {tup+1u} {vdig} {tup+1.1u} 0 {tup+2.5u} 0 {tup+12.5u} {vdig})
RVDIG vdig_src vdig 100

* Reference from the bandgap
VREF vref_src 0 1.2
RVREF vref_src vref 100

* Ladder with its soft start on RST_N
XLAD vref vin 0 rst_n vref_h vref_l vpor ref_ladder

* POR under test
XPOR vin_por vdig 0 vpor rst_n por

* Load on RST_N: wire, two latch clears, controller bridge
CWIRE rst_n 0 20f
XML1N l1 rst_n 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XML1P l1 rst_n vin vin sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XML2N l2 rst_n 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XML2P l2 rst_n vin vin sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XML3N l3 rst_n 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XML3P l3 rst_n vin vin sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

.tran 2n {tstop}
.save v(vin) v(vdig) v(vpor) v(rst_n) v(xpor.div) i(vsense)

.control
set num_threads=1
option noinit
run

* Find the stimulus times
meas tran t_lo when v(vin)=0.4 rise=1
meas tran t_top when v(vin)=0.95*maximum(v(vin)) rise=1
meas tran t_dn when v(vin)=0.95*maximum(v(vin)) fall=1
meas tran t_vdoff when v(vdig)=0.5 fall=1
meas tran t_vdon when v(vdig)=0.5 rise=1

* Measure the release on the way up
let rel = v(rst_n) - 0.5*v(vin)
let cross = v(xpor.div) - v(vpor)
let t_rel = -1
let t_div = -1
let t_fall = -1
let t_rel2 = -1
meas tran t_rel when rel=0 rise=1 from=$&t_lo to=$&t_vdoff
meas tran t_div when cross=0 rise=1 from=$&t_lo to=$&t_vdoff
if t_rel > 0
  meas tran release_v find v(vin) at=$&t_rel
end
if t_rel > 0
  if t_div > 0
    let delay_ns = (t_rel - t_div)*1e9
    echo "delay_ns = $&delay_ns"
  end
end

* Average the POR current after release
let t_i1 = t_top + 1u
let t_i2 = t_vdoff - 0.1u
meas tran iavg avg i(vsense) from=$&t_i1 to=$&t_i2
let ipor_ua = iavg*1e6
echo "ipor_ua = $&ipor_ua"

* Check RST_N while VDIG is absent
let t_g1 = t_vdoff + 0.3u
meas tran rst_max max v(rst_n) from=$&t_g1 to=$&t_vdon
meas tran vin_g avg v(vin) from=$&t_g1 to=$&t_vdon
let vdig_gate_ok = rst_max lt 0.1*vin_g
echo "vdig_gate_ok = $&vdig_gate_ok"
* VDIG at the release on its slow return: above half its level, below its lowest
meas tran t_rel2 when rel=0 rise=1 from=$&t_vdon to=$&t_dn
if t_rel2 > 0
  meas tran vdig_release_v find v(vdig) at=$&t_rel2
end

* Measure the fall on the way down
meas tran t_fall when rel=0 fall=1 from=$&t_dn
if t_fall > 0
  meas tran fall_v find v(vin) at=$&t_fall
  if t_rel > 0
    let hyst_mv = (release_v - fall_v)*1e3
    echo "hyst_mv = $&hyst_mv"
  end
end
.endc

.end
