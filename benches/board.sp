* tinrail on its board
* Shared by the top-level benches: each defines the node vsource (the buck's
* output before its 0.1 ohm), the load on vout and the analysis. The VDIG supply
* sits between the two halves, so that vdig_late.sp can ramp its own.
.include board_head.sp
VDIG vdig 0 {vdig}
.include board_tail.sp
