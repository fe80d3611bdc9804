* tinrail on its board, before its VDIG supply (board.sp, vdig_late.sp)
.include ../circuits/tinrail.sp

* supplies
RIN vsource vin 0.1
RSTRAPIN vin vin_core 1
CSTRAPIN vin_core 0 1p
