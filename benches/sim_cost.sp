* tinrail simulation cost: the ripple condition over a fixed 3 us
.param burst=1 iload=2m
.include board.sp
.include ripple_input.sp

.save v(vout)
.tran 1n 3u

.control
run
echo simulated_us = 3
rusage everything
.endc

.end
