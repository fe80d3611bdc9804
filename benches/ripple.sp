* tinrail ripple: 50 mV p-p triangular VIN ripple at 1 MHz, burst mode on
.param burst=1 iload=2m
.include board.sp

* buck output in PFM: 1 MHz triangle around vdd
VIN vsource 0 PULSE({vdd-0.025} {vdd+0.025} 0 500n 500n 0 1u)
BLOAD vout 0 I={iload}*min(1, max(V(vout), 0)/0.7)

.save v(vout) v(lock)
.tran 1n 8u

.control
run
let half = vdig/2
let t_lock = vecmin(time + (v(lock) < half) * 1)
let t_end = time[length(time) - 1]
if t_lock < t_end - 3e-6
  let t_from = t_lock + 1e-6
  echo lock_us = $&t_lock
else
  let t_from = t_end - 2e-6
  echo note: LOCK stayed low, so the ripple is taken over the last 2 us
end
let t_to = t_from + 2e-6
meas tran vpp pp v(vout) from=$&t_from to=$&t_to
let vout_pp_mv = vpp * 1e3
echo vout_pp_mv = $&vout_pp_mv
meas tran vmean avg v(vout) from=6e-6 to=8e-6
let vout_err_mv = abs(vmean - 0.8) * 1e3
echo vout_err_mv = $&vout_err_mv
.endc
