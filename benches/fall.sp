* tinrail falling load while locked: 6 mA to 0.2 mA with a 100 ns edge
* The buck's 50 mV p-p, 1 MHz ripple lets burst mode lock at 6 mA first.
.param burst=1
.include board.sp

* buck output in PFM, 1 MHz triangle around vdd
VIN vsource 0 PWL(0 {vdd-0.025} 500n {vdd+0.025} 1u {vdd-0.025}) r=0

* load in mA, falling at 5 us
VSTEP istep 0 PWL(0 6 5u 6 5.1u 0.2)
* the load switches on from 60 ns, after the controller's release, in 100 ns
BLOAD vout 0 I=1e-3*V(istep)*min(1, max(0, (time-60n)/100n))*min(1, max(V(vout), 0)/0.7)

* start near the operating point; the controller is released 7-21 ns in
.ic v(vout)=0.8 v(vout_core)=0.8 v(xdut.vref_h)=0.803 v(xdut.vref_l)=0.797 v(xdut.xpor.dly)={0.48*vdd}

.save v(vout) v(lock) v(vdig) v(istep)
.tran 1n 7.4u

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata waves.txt v(vout) v(lock) v(vdig) v(istep)
* ngspice's own accounting, read by benches/sim_cost.py --table (make cost-table)
let simulated_us = time[length(time)-1]*1e6
echo simulated_us = $&simulated_us
rusage everything
.endc

.end
