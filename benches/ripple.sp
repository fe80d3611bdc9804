* tinrail ripple: 50 mV p-p triangular VIN ripple at 1 MHz
.param burst=1 iload=2m
.include board.sp
.include ripple_input.sp

.save v(vout) v(lock) v(vdig)
.tran 1n 8u

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata waves.txt v(vout) v(lock) v(vdig)
.endc

.end
