// Reset test of tinrail_ctrl in Icarus (iverilog -g2012). Every input and register starts
// unknown (X, Icarus's value for 4-state logic with no initialiser); RST_N is driven low
// with the clock running and HI, LO and BURST_EN still X, then released with known inputs.
// Each output bit (SW, LOCK, SEG_N) is sampled at every falling edge from the release to
// RELEASE_CLOCKS clocks after it; the test prints how many of the bits were X or Z at one
// sample or more:
//   unknown_after_reset = N
// It stops with $fatal, and prints no count, if the outputs were already known before
// reset, since it then did not start from an unknown state.
`timescale 1ns/1ps

module reset_tb;

  localparam int RESET_CLOCKS   = 4;    // rising edges with RST_N low
  localparam int RELEASE_CLOCKS = 16;   // rising edges sampled after the release: the
                                        // synchroniser's two and 14 of the loop law's
  localparam int NOUT           = 128 + 1 + 6;

  logic         clk, rst_n, hi, lo, burst_en;
  logic [127:0] sw;
  logic         lock;
  logic [5:0]   seg_n;

  tinrail_ctrl dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .hi       (hi),
    .lo       (lo),
    .burst_en (burst_en),
    .sw       (sw),
    .lock     (lock),
    .seg_n    (seg_n)
  );

  logic [NOUT-1:0] outputs, unknown_seen;
  assign outputs = {seg_n, lock, sw};

  // Bits that are X or Z now
  function automatic logic [NOUT-1:0] unknown_bits(input logic [NOUT-1:0] value);
    logic [NOUT-1:0] bits;
    for (int i = 0; i < NOUT; i++) bits[i] = (value[i] !== 1'b0) && (value[i] !== 1'b1);
    return bits;
  endfunction

  initial begin
    // Everything unknown: inputs X and no register initialised
    clk      = 1'bx;
    rst_n    = 1'bx;
    hi       = 1'bx;
    lo       = 1'bx;
    burst_en = 1'bx;
    #1;
    if (unknown_bits(outputs) == '0)
      $fatal(1, "reset_tb: the outputs are known before reset; the test did not start from an unknown state");

    // Reset with the clock running and the decisions still unknown
    clk = 1'b0;
    #4 rst_n = 1'b0;
    repeat (RESET_CLOCKS) begin
      #5 clk = 1'b1;
      #5 clk = 1'b0;
    end

    // Release between edges with known inputs: inside the window, burst mode allowed
    hi       = 1'b0;
    lo       = 1'b0;
    burst_en = 1'b1;
    #2 rst_n = 1'b1;
    #1;
    unknown_seen = unknown_bits(outputs);
    #2;
    repeat (RELEASE_CLOCKS) begin
      #5 clk = 1'b1;
      #5 clk = 1'b0;
      unknown_seen |= unknown_bits(outputs);
    end

    $display("unknown bits: sw %0d, lock %0d, seg_n %0d", $countones(unknown_seen[127:0]),
             $countones(unknown_seen[128]), $countones(unknown_seen[134:129]));
    $display("unknown_after_reset = %0d", $countones(unknown_seen));
    $finish;
  end

endmodule
