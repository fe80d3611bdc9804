* tinrail with VDIG late: VIN up first, the controller's supply 1 us later
* While VDIG is absent the POR holds RST_N low and the control lines sit at
* 0 V, so no unit conducts; VOUT must stay below 0.84 V through VDIG's return
* and the start that follows it. RST_N rises 0.28 (fast) to 0.46 us (slow) after
* VDIG; the run ends 0.8 us or more into the start, whose end the startup rows
* hold (signoff sim ... vdig_late, commit 0b43a52 before the level shifters:
* highest VOUT 0.797 V at fast, 0.639 V at slow, 2.6 us).
.param burst=1 iload=0.2m
.include board_head.sp

* VDIG from 0 V, rising 1 us after VIN has risen, in 0.2 us
VDIG vdig 0 PWL(0 0 1.2u 0 1.4u {vdig})

.include board_tail.sp

* buck output rising in 0.2 us
VIN vsource 0 PWL(0 0 0.2u {vdd})

* resistor-like below 0.7 V, so that VOUT can start at 0 V
BLOAD vout 0 I={iload}*min(1, max(V(vout), 0)/0.7)

* as in startup.sp: the comparators regenerate slowly near their threshold
.option chgtol=1e-16

.save v(vout) v(vin) v(vdig) v(xdut.rst_n)
.tran 1n 2.6u

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata waves.txt v(vout) v(vin) v(vdig) v(xdut.rst_n)
* ngspice's own accounting, read by benches/sim_cost.py --table (make cost-table)
let simulated_us = time[length(time)-1]*1e6
echo simulated_us = $&simulated_us
rusage everything
.endc

.end
