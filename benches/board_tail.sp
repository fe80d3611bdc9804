* tinrail on its board, after its VDIG supply (board.sp, vdig_late.sp)
VREFSRC vref_src 0 1.2
RREF vref_src vref 100
VCLK clk_src 0 PULSE(0 {vdig} 5n 100p 100p 4.9n 10n)
RCLK clk_src clk 100
VBURST burst_src 0 {burst*vdig}
RBURST burst_src burst_en 100

* straps and package capacitor
RSTRAP vout_core vout 1
CSTRAP vout_core 0 1p
CPKG vout vesr 4.7n
RESR vesr 0 0.05

XDUT vin_core vdig 0 vout_core vref clk burst_en lock tinrail
CLOCKLOAD lock 0 10f
