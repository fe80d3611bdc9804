// tinrail controller

module tinrail_ctrl
  import ctrl_pkg::*;
(
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   hi,
  input  logic                   lo,
  input  logic                   burst_en,
  output logic [FINE+COARSE-1:0] sw,
  output logic                   lock,
  output logic [5:0]             seg_n     // burst segment's size while locked, for the benches
);

  // Reset synchroniser
  logic [1:0] rst_pipe;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_pipe <= 2'b00;
    else        rst_pipe <= {rst_pipe[0], 1'b1};

  assign rst_sync_n = rst_pipe[1];

  // Next state for each of the three decisions: inside, below, above. The comparators decide
  // on CLK's falling edge and their latches hold the decision, which selects one of the three
  // at the rising edge, so the array moves half a clock after the decision.
  loop_t              loop_q, loop_next;
  burst_state_t       burst_q, burst_next;
  logic [FINE+COARSE-1:0] sw_next;
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [13:0] delta;        // of the decision taken, read by the controller bench
  logic               transient;
  /* verilator lint_on UNUSEDSIGNAL */
  logic               locked, at_floor;

  assign locked   = (burst_q.burst == BURST_LOCK);
  assign at_floor = (loop_q.coarse == '0) && (loop_q.fine == '0);

  function automatic loop_t loop_reset();
    loop_t state;
    state             = '0;
    state.starting    = 1'b1;
    state.start_count = 9'(START_WINDOW);
    state.start_step  = 5'd1;
    return state;
  endfunction

  // Thermometer codes: the fine segment carries the fine count, the burst segment and the
  // kick; a kick that leaves the fine segment's range borrows or lends whole coarse units
  function automatic logic [FINE+COARSE-1:0] decode(input logic [6:0] coarse, input logic [5:0] fine,
                                                    input logic [5:0] q_bst, input logic signed [7:0] kick,
                                                    input logic extra);
    logic signed [9:0] fine_out, borrow;
    logic signed [8:0] coarse_out;
    logic [FINE+COARSE-1:0] code;
    fine_out = $signed({4'b0000, fine}) + $signed({4'b0000, q_bst}) + 10'(kick) + 10'(extra);
    borrow   = '0;
    if (fine_out < 0)               borrow = -((-fine_out + 10'sd7) >>> 3);
    else if (fine_out > 10'(FINE))  borrow = (fine_out - 10'(FINE) + 10'sd7) >>> 3;
    coarse_out = $signed({2'b00, coarse}) + 9'(borrow);
    if (coarse_out < 0) begin
      borrow     = borrow - 10'(coarse_out);
      coarse_out = '0;
    end else if (coarse_out > 9'(COARSE)) begin
      borrow     = borrow - 10'(coarse_out - 9'(COARSE));
      coarse_out = 9'(COARSE);
    end
    fine_out = fine_out - (borrow <<< 3);
    if (fine_out < 0)              fine_out = '0;
    if (fine_out > 10'(FINE))      fine_out = 10'(FINE);
    for (int i = 0; i < FINE; i++)   code[i] = (i < int'(fine_out));
    for (int i = 0; i < COARSE; i++) code[FINE + i] = (i < int'(coarse_out));
    return code;
  endfunction

  for (genvar k = 0; k < 3; k++) begin : g_decision
    loop_t                  loop_n;
    burst_state_t           burst_n;
    logic signed [13:0]     delta_n;
    logic signed [7:0]      adjust_n;
    logic                   transient_n;
    logic [FINE+COARSE-1:0] sw_n;
    logic                   above_n, below_n;

    assign above_n = (k == 2);
    assign below_n = (k == 1);

    ctrl_loop u_loop (
      .s      (loop_q),
      .above  (above_n),
      .below  (below_n),
      .adjust (adjust_n),
      .locked (locked),
      .n      (loop_n),
      .delta  (delta_n)
    );

    ctrl_burst u_burst (
      .s         (burst_q),
      .burst_en  (burst_en),
      .delta     (delta_n),
      .running   (loop_q.running),
      .starting  (loop_q.starting),
      .above     (above_n),
      .at_floor  (at_floor),
      .kick      (loop_q.kick),
      .n         (burst_n),
      .adjust    (adjust_n),
      .transient (transient_n)
    );

    assign sw_n = decode(loop_n.coarse, loop_n.fine, burst_n.q_bst, loop_n.kick,
                         {1'b0, loop_q.dither} + {1'b0, loop_q.frac} > 3'd3);
  end

  // Decision: both set is an offset-inverted window, which holds like inside
  logic [1:0] pick;
  assign pick = (lo && !hi) ? 2'd1 : (hi && !lo) ? 2'd2 : 2'd0;

  always_comb
    case (pick)
      2'd1: begin
        loop_next  = g_decision[1].loop_n;
        burst_next = g_decision[1].burst_n;
        sw_next    = g_decision[1].sw_n;
        delta      = g_decision[1].delta_n;
        transient  = g_decision[1].transient_n;
      end
      2'd2: begin
        loop_next  = g_decision[2].loop_n;
        burst_next = g_decision[2].burst_n;
        sw_next    = g_decision[2].sw_n;
        delta      = g_decision[2].delta_n;
        transient  = g_decision[2].transient_n;
      end
      default: begin
        loop_next  = g_decision[0].loop_n;
        burst_next = g_decision[0].burst_n;
        sw_next    = g_decision[0].sw_n;
        delta      = g_decision[0].delta_n;
        transient  = g_decision[0].transient_n;
      end
    endcase

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      loop_q  <= loop_reset();
      burst_q <= '0;
      sw      <= '0;
      lock    <= 1'b0;
      seg_n   <= '0;
    end else begin
      loop_q  <= loop_next;
      burst_q <= burst_next;
      sw      <= sw_next;
      lock    <= (burst_next.burst == BURST_LOCK);
      seg_n   <= (burst_next.burst == BURST_LOCK) ? burst_next.seg_n : '0;
    end

endmodule
