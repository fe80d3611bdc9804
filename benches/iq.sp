* tinrail quiescent current from VIN at light load
.param burst=1 iload=0.2m
.include board.sp

* buck output, DC
VIN vsource 0 {vdd}

* load through a sense source
VSENSE vout vload 0
BLOAD vload 0 I={iload}*min(1, max(V(vload), 0)/0.7)

* start near the operating point, controller released 7-21 ns in (POR and
* ladder alone at the three corners); the thresholds lose 20-40 mV in that reset
.ic v(vout)=0.8 v(vout_core)=0.8 v(xdut.vref_h)=0.803 v(xdut.vref_l)=0.797 v(xdut.xpor.dly)={0.48*vdd}

.save v(vout) v(vesr) v(vout_core) i(vin) i(vsense)
.tran 1n 1.8u

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata waves.txt i(vin) i(vsense) v(vout) v(vesr) v(vout_core)
* ngspice's own accounting, read by benches/sim_cost.py --table (make cost-table)
let simulated_us = time[length(time)-1]*1e6
echo simulated_us = $&simulated_us
rusage everything
.endc

.end
