# Timing constraints of tinrail_ctrl for the stock OpenROAD flow (flow/run.sh)
current_design tinrail_ctrl

# CLK, 100 MHz; the flow's yosys reads its ABC target from the clk_period line
set clk_period 10.0
create_clock -name CLK -period $clk_period [get_ports clk]

# 5% derate: late paths 5% slower, early paths 5% faster, cells and wires alike
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# HI and LO: the window comparators decide on CLK's falling edge, and cmp_ready holds the
# decision at least 1 ns ahead of the capture edge 5 ns after the fall, so at most 4 ns
# after the fall
set_input_delay 4.0 -clock CLK -clock_fall [get_ports {hi lo}]

# BURST_EN is a static setting from the chip's digital domain: 20% of the period
set_input_delay [expr {0.2 * $clk_period}] -clock CLK [get_ports burst_en]

# RST_N comes from the POR, asynchronous to CLK, into the reset synchroniser's
# asynchronous clear; the synchroniser times its release
set_false_path -from [get_ports rst_n]

# SW, LOCK and SEG_N are registered; 20% of the period is left for the wires to the
# gate buffers, which no clock captures
set_output_delay [expr {0.2 * $clk_period}] -clock CLK [all_outputs]
