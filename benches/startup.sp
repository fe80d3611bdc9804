* tinrail start-up from a VIN ramp
.param burst=1 iload=2m
.include board.sp

* buck output rising in 0.2 us; the POR releases after its delay
VIN vsource 0 PWL(0 0 0.2u {vdd})

* resistor-like below 0.7 V, so that VOUT can start at 0 V
BLOAD vout 0 I={iload}*min(1, max(V(vout), 0)/0.7)

* At slow, 10 mA, the comparators regenerate slowly near their threshold, and
* with a looser charge tolerance Newton diverges there (doc/failures.md).
.option chgtol=1e-16

.save v(vout) v(vin) v(xdut.rst_n) v(xdut.hi) v(xdut.lo)
.tran 1n 2.8u

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata waves.txt v(vout) v(vin) v(xdut.rst_n) v(xdut.hi) v(xdut.lo)
* ngspice's own accounting, read by benches/sim_cost.py --table (make cost-table)
let simulated_us = time[length(time)-1]*1e6
echo simulated_us = $&simulated_us
rusage everything
.endc

.end
