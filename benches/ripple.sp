* tinrail ripple: 50 mV p-p triangular VIN ripple at 1 MHz
.param burst=1 iload=2m
.include board.sp
.include ripple_input.sp

.save v(vout) v(lock) v(vdig) v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5)
.tran 1n 6.5u

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata waves.txt v(vout) v(lock) v(vdig) v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5)
* ngspice's own accounting, read by benches/sim_cost.py --table (make cost-table)
let simulated_us = time[length(time)-1]*1e6
echo simulated_us = $&simulated_us
rusage everything
.endc

.end
