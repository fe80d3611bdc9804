* ref_ladder: thresholds, POR tap, current and soft-start settling

.include ../circuits/ref_ladder.sp

* supplies and reference
VIN vin_src 0 {vdd}
RVIN vin_src vin 0.1
VREFSRC vref_src 0 1.2
RVREF vref_src vref 100

* RST_N from the POR's output stage, released at 0.2 us
VRST rst_src 0 pwl(0 0 0.2u 0 0.201u {vdd})
RRST rst_src rst_n 1k
CRST rst_n 0 10f

XDUT vref vin 0 rst_n vref_h vref_l vpor ref_ladder

* StrongARM input gates and wire
CLH vref_h 0 250f
CLL vref_l 0 250f
* POR comparator gate and wire
CLP vpor 0 20f

.tran 1n 2.6u

.control
save v(vref_h) v(vref_l) v(vpor) v(rst_n) v(vin) i(vrefsrc)
run

* final values
meas tran vref_h_v avg v(vref_h) from=2.4u to=2.6u
meas tran vref_l_v avg v(vref_l) from=2.4u to=2.6u
meas tran vpor_v avg v(vpor) from=2.4u to=2.6u
meas tran vpor_reset_v avg v(vpor) from=0.1u to=0.2u
meas tran iref_avg avg i(vrefsrc) from=2.4u to=2.6u
let window_mv = (vref_h_v - vref_l_v)*1000
let iref_ua = -iref_avg*1e6
let vpor_step_mv = (vpor_v - vpor_reset_v)*1000
echo window_mv = $&window_mv
echo iref_ua = $&iref_ua
echo vpor_step_mv = $&vpor_step_mv

* settling after release, both thresholds within 10 mV
let rst_frac = v(rst_n)/v(vin)
meas tran t_release when rst_frac=0.5 rise=1
let err_h = abs(v(vref_h) - vref_h_v)
let err_l = abs(v(vref_l) - vref_l_v)
meas tran t_h when err_h=0.01 fall=last
meas tran t_l when err_l=0.01 fall=last
let settle_us = (max(t_h, t_l) - t_release)*1e6
echo settle_us = $&settle_us
.endc

.end
