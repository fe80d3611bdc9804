* tinrail load step: 1 to 5 mA with a 100 ns edge
.param burst=1
.include board.sp

* buck output, DC
VIN vsource 0 {vdd}

* load current in mA, stepped once the loop has settled
VSTEP istep 0 PWL(0 1 1.5u 1 1.6u 5)
* the load switches on from 60 ns, after the controller's release, in 100 ns
BLOAD vout 0 I=1e-3*V(istep)*min(1, max(0, (time-60n)/100n))*min(1, max(V(vout), 0)/0.7)

* start near the operating point, controller released 7-21 ns in (POR and
* ladder alone at the three corners); the thresholds lose 20-40 mV in that reset
.ic v(vout)=0.8 v(vout_core)=0.8 v(xdut.vref_h)=0.803 v(xdut.vref_l)=0.797 v(xdut.xpor.dly)={0.48*vdd}

.save v(vout) v(istep)
.tran 1n 2.85u

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata waves.txt v(vout) v(istep)
* ngspice's own accounting, read by benches/sim_cost.py --table (make cost-table)
let simulated_us = time[length(time)-1]*1e6
echo simulated_us = $&simulated_us
rusage everything
.endc

.end
