* tinrail regulation: mean VOUT at DC input and load
.param burst=1 iload=2m
.include board.sp

* buck output, DC
VIN vsource 0 {vdd}
* the load switches on from 60 ns, after the controller's release, in 100 ns
BLOAD vout 0 I={iload}*min(1, max(0, (time-60n)/100n))*min(1, max(V(vout), 0)/0.7)

* start near the operating point, thresholds at final; the controller is
* released 7-21 ns in over corners and VIN (POR and ladder alone at the three
* corners), and that reset takes 20-40 mV off the thresholds
.ic v(vout)=0.8 v(vout_core)=0.8 v(xdut.vref_h)=0.803 v(xdut.vref_l)=0.797 v(xdut.xpor.dly)={0.48*vdd}

.save v(vout)
.tran 1n 1.6u

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata waves.txt v(vout)
* ngspice's own accounting, read by benches/sim_cost.py --table (make cost-table)
let simulated_us = time[length(time)-1]*1e6
echo simulated_us = $&simulated_us
rusage everything
.endc

.end
