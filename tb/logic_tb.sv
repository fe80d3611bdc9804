// tinrail controller's self-checking bench around the real-number model
//
// The checks of tb/ctrl_tb.sv, shared in tb/ctrl_cases.svh, with model/tinrail_model.sv as
// the plant in place of the tabulated one: the switch array's unit law, the gate buffers'
// delays, the comparators' offset, delay and window, the board's straps, C and ESR at the
// corner of the parameter file found with -I (model/params/CORNER), and the controller RTL
// inside the model.
// benches/logic_bench.sh runs it and prints the failures.
//
// Left out, with their reasons: the start-up cases (start from 0 V behind the ramping
// soft-start target, and with the latches left uncleared), since the model holds the
// thresholds at their final values and has no comparator wake level; the DC, ripple,
// load-ramp, recovery, load-step, locked-fall and resynchronisation cases all run.
`timescale 1ns/1ps

module logic_tb;

  `include "tinrail_params.svh"

  real v_source = 1.1, vout;
  `define CTRL_CASES_STIMULUS
  `include "ctrl_cases.svh"
  `undef CTRL_CASES_STIMULUS

  logic         clk = 1'b0, rst_n = 1'b0, burst_en = 1'b1;
  logic [127:0] sw;
  logic         lock;
  string        corner, cases;

  tinrail_model plant (
    .VIN      (v_source),
    .ILOAD    (iload),
    .CLK      (clk),
    .BURST_EN (burst_en),
    .VOUT     (vout),
    .LOCK     (lock)
  );

  assign sw = plant.sw;

  // The bench holds RST_N: it overrides the model's own release at T_POR
  initial forever begin
    plant.rst_n = rst_n;
    @(rst_n or plant.rst_n);
  end

  // Parameter trials while designing: +define+TUNE=\"file\" with defparam lines
`ifdef TUNE
  `include `TUNE
`endif

  always #5 clk = ~clk;

  // One unit's current, the model's law at the corner (for the checks' own figures)
  function automatic real unit_current(input bit is_fine, input real v_in, input real v_sd);
    real vov;
    vov = v_in - VT;
    if (v_sd <= 0.0 || vov <= 0.0) return 0.0;
    if (v_sd > vov) v_sd = vov;
    return (is_fine ? K_FINE : K_COARSE) * (vov - 0.5 * v_sd) * v_sd / (1.0 + THETA * vov);
  endfunction

  // Buck output and load, every 0.25 ns; the model steps its output node itself
  always #0.25 source_and_load(v_source);

  always #0.5 if (observe) begin
    if (vout < v_min) v_min = vout;
    if (vout > v_max) v_max = vout;
    v_sum += vout;
    v_count++;
  end

  // Hooks of tb/ctrl_cases.svh
  `define CTRL_DUT plant.u_ctrl

  function automatic real vin_now();
    return plant.vin_core;
  endfunction

  // The model holds its window thresholds at their final values
  task automatic hold_thresholds();
  endtask

  task automatic preset_vout(input real v);
    plant.vc = v;
    plant.VOUT = v;
  endtask

  `include "ctrl_cases.svh"

  initial begin
    read_arguments("tests/cases/logic_known_misses.txt");
    $display("corner %s (model): coarse unit %0.3f mA, fine unit %0.3f mA at VIN 1.1 V, VSD 0.3 V; 1 MHz ripple at 2 mA spans %0.2f fine units",
             corner, unit_current(1'b0, 1.1, 0.3) * 1e3, unit_current(1'b1, 1.1, 0.3) * 1e3,
             needed(1.075, 2.0e-3) - needed(1.125, 2.0e-3));
    #20;

    run_cases();
    if (selected("start"))
      $display("NOT RUN start-up cases: the model holds the thresholds at their final values (no soft start) and has no comparator wake level");

    $display("%0d passed, %0d failed", passed, failed);
    if (missed != 0) $display("%0d listed misses", missed);
    if (passed + failed + missed == 0) $fatal(1, "no check ran");
    // benches/logic_bench.sh counts the failures from the lines above
    $finish;
  end

endmodule
