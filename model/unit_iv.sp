* tinrail model: DC current of one fine and one coarse switch unit against VIN and VOUT
* Run by model/model_bench.py through the corner's header and netlist. The gate
* buffer is driven at VDIG, so the power switch's gate sits at 0 V as in the array.
* model/model_bench.py fits the unit law to the points within 0.1 V of the corner's VIN.

.param vdd=1.1 vdig=1.2

VIN vin 0 {vdd}
VSW sw 0 {vdig}
VOF vout_f 0 0.8
VOC vout_c 0 0.8
XF vin vout_f sw 0 sw_unit wsw=0.7u
XC vin vout_c sw 0 sw_unit wsw=5.6u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* VOUT 0.40-1.30 V in 50 mV steps, inside VIN 0.85-1.40 V in 25 mV steps
dc vin 0.85 1.40 0.025 vof 0.40 1.30 0.05
wrdata unit_iv_fine.txt v(vin) v(vout_f) i(vof)
dc vin 0.85 1.40 0.025 voc 0.40 1.30 0.05
wrdata unit_iv_coarse.txt v(vin) v(vout_c) i(voc)
.endc

.end
