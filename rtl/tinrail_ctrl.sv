// tinrail controller

module tinrail_ctrl #(
  parameter int UNITS       = 128,
  parameter int KICK        = 2,     // proportional kick, fine units
  parameter int HOLDOFF     = 3,     // clocks between integral steps in one direction
  parameter int RUN_COARSE  = 6,     // same-side decisions before coarse steps
  parameter int COARSE_STEP = 8,
  parameter int RELOAD      = 1,     // midpoint reload when coarse steps end
  parameter int CALM        = 32,    // clocks after a coarse run within which a reversal halves the step
  parameter int SR_PERIOD   = 8,     // slew-rate detector interval, clocks
  parameter int SR_K        = 2,     // below the 3-4 integral steps that hold-off 3 allows in an interval
  parameter int SR_QUALIFY  = 4,     // quiet intervals before burst mode
  parameter int TURN_HYST   = 2,     // count change that confirms a turning point
  parameter int RESIDUAL    = 3,     // integral count span in one locked half period that empties the segment
  parameter int START       = 160,   // clocks after release without coarse steps or burst mode: the
                                     // soft-start target is within 10 mV of final 1.25 us after release at tt
  parameter int START_STEP  = 2,     // largest integral step in the start window, reached after RUN_COARSE clocks of one side
  parameter int HALF_MIN    = 20,    // plausible half period of the input ripple, clocks
  parameter int HALF_MAX    = 1000
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             hi,
  input  logic             lo,
  input  logic             burst_en,
  output logic [UNITS-1:0] sw,
  output logic             lock
);

  localparam int QW = $clog2(UNITS + 1);
  localparam int TW = 11;
  localparam int AW = TW + 4;
  localparam logic [TW-1:0] TFULL = '1;
  localparam logic [3:0] RUN_LAST = 4'(RUN_COARSE - 1);
  localparam logic [QW-1:0] HYST = QW'(TURN_HYST);
  localparam logic [QW-1:0] RES_LIMIT = QW'(RESIDUAL);
  localparam logic [TW-1:0] T_LOW = TW'(HALF_MIN);
  localparam logic [TW-1:0] T_HIGH = TW'(HALF_MAX);
  localparam logic signed [4:0] K_POS = 5'(SR_K);
  localparam logic signed [4:0] K_NEG = -5'(SR_K);
  localparam logic signed [QW+3:0] ONE = (QW+4)'(1);
  localparam logic signed [QW+3:0] FULL = (QW+4)'(UNITS);

  typedef enum logic [1:0] {SIDE_IN, SIDE_LO, SIDE_HI} side_t;
  typedef enum logic [1:0] {BURST_OFF, BURST_LEARN, BURST_LOCK} burst_t;
  typedef enum logic [1:0] {DIR_NONE, DIR_UP, DIR_DOWN} dir_t;

  // Reset synchroniser
  logic [1:0] rst_pipe;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_pipe <= 2'b00;
    else        rst_pipe <= {rst_pipe[0], 1'b1};

  assign rst_sync_n = rst_pipe[1];

  // State
  logic              hi_q, lo_q;
  side_t             side, side_d;
  logic [3:0]        run, run_d;
  logic [1:0]        holdoff, holdoff_d;
  logic              coarse, coarse_d, coarse_up, coarse_up_d;
  logic [3:0]        coarse_size, coarse_size_d;
  logic [5:0]        calm, calm_d;
  logic [QW-1:0]     q_n, q_n_d, q_trip, q_trip_d;
  logic signed [3:0] kick, kick_d;

  logic [2:0]        sr_clock, sr_clock_d;
  logic signed [4:0] sr_acc, sr_acc_d;
  logic [2:0]        quiet, quiet_d;

  burst_t            burst, burst_d;
  logic [QW-1:0]     q_bst, q_bst_d, seg_n, seg_n_d, seg_step, seg_step_d;
  logic              seg_up, seg_up_d;
  logic [AW-1:0]     seg_acc, seg_acc_d;
  logic [TW-1:0]     t_fall, t_fall_d, t_rise, t_rise_d;
  logic [TW-1:0]     now, t_max, t_max_d, t_min, t_min_d, idle, idle_d;
  logic [QW-1:0]     q_max, q_max_d, q_min, q_min_d, res_max, res_max_d, res_min, res_min_d;
  logic [TW-1:0]     seg_time, seg_time_d, seg_turn, seg_turn_d, t_turn, t_turn_d;
  logic [QW-1:0]     lvl_max, lvl_max_d, lvl_min, lvl_min_d;
  dir_t              dir, dir_d;
  logic [1:0]        turns, turns_d, matched, matched_d;
  logic              starting, starting_d, flagged, flagged_d, start_long, start_long_d, start_run, start_cancel;
  logic [7:0]        start_count, start_count_d;
  logic [3:0]        start_rate, start_rate_d;
  logic [2:0]        start_tick, start_tick_d;

  // Decisions
  // HI and LO are registered alone, so that the comparator keeps its whole half clock.
  logic above, below, in_window;
  assign above  = hi_q & ~lo_q;
  assign below  = lo_q & ~hi_q;
  assign in_window = ~(above | below);   // both set is an offset-inverted window: hold

  function automatic logic [QW-1:0] clamp(input logic signed [QW+3:0] value);
    if (value < 0)          return '0;
    else if (value > FULL)  return QW'(UNITS);
    else                    return value[QW-1:0];
  endfunction

  // Ramp of n steps over t clocks: the first third at 2/3, the middle at 1, the last third at 4/3 of t/n
  function automatic logic [2:0] weight(input logic [QW-1:0] step, input logic [QW-1:0] n);
    logic [QW-1:0] third;
    third = n / 3;
    if (step < third)           return 3'd2;
    else if (step >= n - third) return 3'd4;
    else                        return 3'd3;
  endfunction

  // Half periods that repeat: within an eighth while learning, a quarter while locked
  function automatic logic close(input logic [TW-1:0] value, input logic [TW-1:0] ref_value);
    logic [TW-1:0] diff;
    diff = (value > ref_value) ? value - ref_value : ref_value - value;
    return (ref_value != 0) && (diff <= (ref_value >> 3) + 1);
  endfunction

  function automatic logic close4(input logic [TW-1:0] value, input logic [TW-1:0] ref_value);
    logic [TW-1:0] diff;
    diff = (value > ref_value) ? value - ref_value : ref_value - value;
    return (ref_value != 0) && (diff <= (ref_value >> 2));
  endfunction

  // Ramp time moved by half the time from the segment's turn to the count's extreme
  function automatic logic [TW-1:0] shifted(input logic [TW-1:0] ramp, input logic [TW-1:0] extreme,
                                            input logic [TW-1:0] turned);
    logic signed [TW:0] error, value;
    error = $signed({1'b0, extreme}) - $signed({1'b0, turned});
    if (error > $signed({1'b0, TFULL >> 1}))       error = error - $signed({1'b0, TFULL}) - 1;
    else if (error < -$signed({1'b0, TFULL >> 1})) error = error + $signed({1'b0, TFULL}) + 1;
    value = $signed({1'b0, ramp}) + (error >>> 1);
    if (value < 1)                    return TW'(1);
    else if (value > $signed({1'b0, TFULL})) return TFULL;
    else                              return value[TW-1:0];
  endfunction

  logic step_up, step_down, go_coarse, end_coarse, transient, leave_burst;
  logic signed [4:0] sr_step, sr_sum;
  logic [TW-1:0] half;
  logic [QW-1:0] track, span, q_low, hi_level, lo_level;
  logic turn_max, turn_min, plausible;
  logic [AW-1:0] seg_need, seg_sum;
  logic signed [QW+3:0] q_value;
  logic [QW-1:0] q_out;

  always_comb begin
    // Loop law
    step_up    = 1'b0;
    step_down  = 1'b0;
    go_coarse  = 1'b0;
    end_coarse = 1'b0;
    if (below) begin
      if (side != SIDE_LO) begin
        step_up    = 1'b1;
        end_coarse = coarse;
      end else if (!coarse && run >= RUN_LAST && !starting && q_n != QW'(UNITS)) begin
        go_coarse = 1'b1;
      end else if (!coarse && (holdoff == 0 || starting)) begin
        step_up = 1'b1;
      end
    end else if (above) begin
      if (side != SIDE_HI) begin
        step_down  = 1'b1;
        end_coarse = coarse;
      end else if (!coarse && run >= RUN_LAST && !starting && q_n != '0) begin
        // no coarse run at an end of the count: it would move nothing, yet halve the next one
        go_coarse = 1'b1;
      end else if (!coarse && (holdoff == 0 || starting)) begin
        step_down = 1'b1;
      end
    end else begin
      end_coarse = coarse;
    end

    if (in_window)  side_d = SIDE_IN;
    else if (below) side_d = SIDE_LO;
    else            side_d = SIDE_HI;
    run_d     = in_window ? 4'd0 : (side_d != side) ? 4'd1 : (run == 4'd15) ? run : run + 1;
    kick_d    = in_window ? 4'sd0 : (side_d != side) ? (below ? 4'(KICK) : -4'(KICK)) : kick;
    holdoff_d = (step_up || step_down) ? 2'(HOLDOFF - 1) : (holdoff != 0) ? holdoff - 1 : holdoff;
    coarse_d  = go_coarse ? 1'b1 : end_coarse ? 1'b0 : coarse;
    q_trip_d  = go_coarse ? q_n : q_trip;
    start_run = starting && !in_window && side_d == side && run == RUN_LAST;
    if (start_run) q_trip_d = q_n;
    start_long_d = start_run ? 1'b1 : (side_d != side) ? 1'b0 : start_long;
    // In the start window a run's step doubles every RUN_COARSE clocks, up to START_STEP, so
    // that the count catches a target that ramps away or a load that took VOUT down in reset
    start_tick_d = (in_window || side_d != side || start_tick == 3'(RUN_COARSE - 1)) ? 3'd0 : start_tick + 1;
    if (in_window || side_d != side)
      start_rate_d = 4'd1;
    else if (start_tick == 3'(RUN_COARSE - 1) && start_rate < 4'(START_STEP))
      start_rate_d = start_rate << 1;
    else
      start_rate_d = start_rate;
    coarse_up_d = go_coarse ? below : coarse_up;
    calm_d    = (coarse || go_coarse) ? 6'd0 : (calm == 6'd63) ? calm : calm + 1;

    // A coarse run soon after another halves the step, so that the swings die out
    coarse_size_d = coarse_size;
    if (go_coarse)
      coarse_size_d = (calm < 6'(CALM)) ? ((coarse_size > 4'd1) ? coarse_size >> 1 : coarse_size) : 4'(COARSE_STEP);

    q_value = $signed({4'b0000, q_n});
    if ((end_coarse || (start_long && side_d != side)) && RELOAD != 0)
      // Coarse steps end past the balance by about as much as they started short of it.
      q_value = ($signed({4'b0000, q_trip}) + q_value + ONE) >>> 1;
    if (step_up)
      q_value = q_value + (starting ? $signed({{(QW+0){1'b0}}, start_rate}) : ONE);
    else if (step_down)
      q_value = q_value - (starting ? $signed({{(QW+0){1'b0}}, start_rate}) : ONE);
    else if ((coarse_d || go_coarse) && below)
      q_value = q_value + $signed({{QW{1'b0}}, coarse_size_d});
    else if ((coarse_d || go_coarse) && above)
      q_value = q_value - $signed({{QW{1'b0}}, coarse_size_d});
    q_n_d = clamp(q_value);

    // Start window: the target still ramps, so no coarse run, no hold-off and no burst mode.
    // A start from an empty output reads "below" on its first clocks (the latches' clear, or
    // the target above VOUT). Any other decision within the first four clocks means that
    // VOUT was already charged when the reset ended, so the loop regulates at once, coarse
    // steps included, instead of letting a loaded output collapse at one unit per clock.
    start_cancel  = (start_count > 8'(START - 4)) && !below;
    starting_d    = (start_count != 0) && !start_cancel;
    start_count_d = start_cancel ? 8'd0 : (start_count != 0) ? start_count - 1 : start_count;

    // Slew-rate detector: integral steps on every clock of the interval
    // Coarse steps count too until the flag has risen for this transient
    if (step_up)
      sr_step = 5'sd1;
    else if (step_down)
      sr_step = -5'sd1;
    else if ((coarse_d || go_coarse) && !flagged)
      sr_step = below ? $signed({1'b0, coarse_size_d}) : -$signed({1'b0, coarse_size_d});
    else
      sr_step = 5'sd0;
    sr_sum  = (sr_acc + sr_step > 5'sd15) ? 5'sd15 : (sr_acc + sr_step < -5'sd15) ? -5'sd15 : sr_acc + sr_step;
    sr_clock_d = (sr_clock == 3'(SR_PERIOD - 1)) ? 3'd0 : sr_clock + 1;
    transient  = (sr_clock == 3'(SR_PERIOD - 1)) && (sr_sum > K_POS || sr_sum < K_NEG) && !starting;
    sr_acc_d   = (sr_clock == 3'(SR_PERIOD - 1)) ? 5'sd0 : sr_sum;
    flagged_d  = transient ? 1'b1 : (!coarse && !go_coarse && in_window) ? 1'b0 : flagged;
    if (transient || coarse || go_coarse || starting)
      quiet_d = 3'd0;
    else if (sr_clock == 3'(SR_PERIOD - 1) && quiet != 3'(SR_QUALIFY))
      quiet_d = quiet + 1;
    else
      quiet_d = quiet;

    // Burst mode ends on a transient, on coarse steps, or with VOUT high and no integral count left
    leave_burst = (burst != BURST_OFF) &&
                  (!burst_en || transient || go_coarse || coarse || (above && q_n == 0));

    burst_d     = burst;
    q_bst_d     = q_bst;
    seg_n_d     = seg_n;
    seg_step_d  = seg_step;
    seg_up_d    = seg_up;
    seg_acc_d   = seg_acc;
    seg_time_d  = seg_time;
    seg_turn_d  = seg_turn;
    t_fall_d    = t_fall;
    t_rise_d    = t_rise;
    t_max_d     = t_max;
    t_min_d     = t_min;
    t_turn_d    = t_turn;
    q_max_d     = q_max;
    q_min_d     = q_min;
    dir_d       = dir;
    turns_d     = turns;
    res_max_d   = res_max;
    res_min_d   = res_min;
    idle_d      = (idle == TFULL) ? idle : idle + 1;
    seg_need    = '0;
    seg_sum     = '0;
    turn_max    = 1'b0;
    turn_min    = 1'b0;
    half        = '0;

    // Turning points of the tracked count (the integral count while learning, the whole count
    // while locked), each confirmed by a change of TURN_HYST and timed at its extreme
    track = (burst == BURST_LOCK) ? q_n + q_bst : q_n;
    if (track > q_max) begin
      q_max_d = track;
      t_max_d = now;
    end
    if (track < q_min) begin
      q_min_d = track;
      t_min_d = now;
    end
    if (dir != DIR_DOWN && track + HYST <= q_max) begin
      turn_max = 1'b1;
      half     = t_max - t_turn;
      dir_d    = DIR_DOWN;
      t_turn_d = t_max;
      q_min_d  = track;
      t_min_d  = now;
    end else if (dir != DIR_UP && track >= q_min + HYST) begin
      turn_min = 1'b1;
      half     = t_min - t_turn;
      dir_d    = DIR_UP;
      t_turn_d = t_min;
      q_max_d  = track;
      t_max_d  = now;
    end
    if (turn_max || turn_min) begin
      idle_d  = '0;
      turns_d = (turns == 2'd3) ? turns : turns + 1;
    end
    plausible = (half >= T_LOW) && (half <= T_HIGH);
    hi_level  = turn_max ? q_max : lvl_max;
    lo_level  = turn_min ? q_min : lvl_min;
    span      = (hi_level > lo_level) ? hi_level - lo_level : '0;
    q_low     = lo_level;
    lvl_max_d = turn_max ? q_max : lvl_max;
    lvl_min_d = turn_min ? q_min : lvl_min;
    matched_d = matched;

    if (leave_burst || burst == BURST_OFF) begin
      if (!leave_burst && burst_en && quiet == 3'(SR_QUALIFY) && !coarse && !starting)
        burst_d = BURST_LEARN;
      else
        burst_d = BURST_OFF;
      q_bst_d  = '0;
      dir_d    = DIR_NONE;
      turns_d  = '0;
      q_max_d  = q_n;
      q_min_d  = q_n;
      t_max_d  = now;
      t_min_d  = now;
      t_turn_d = now;
      idle_d   = '0;
    end else if (burst == BURST_LEARN) begin
      // The first turning point only starts the timing: the half period before it began at entry.
      // Each later one measures a half period; both halves must be plausible and repeat within
      // an eighth before LOCK, which a DC dither of the count does not do.
      if (turn_max && turns != 0) begin
        matched_d = plausible && close(half, t_fall) ? matched | 2'b01 : 2'b00;
        t_fall_d  = half;
      end
      if (turn_min && turns != 0) begin
        matched_d = plausible && close(half, t_rise) ? matched | 2'b10 : 2'b00;
        t_rise_d  = half;
      end
      if ((turn_max || turn_min) && turns != 0 && !plausible)
        matched_d = 2'b00;
      if ((turn_max || turn_min) && matched_d == 2'b11 && span >= 1) begin
        // Lock at a turning point: the segment takes over the count above the last minimum
        burst_d    = BURST_LOCK;
        seg_n_d    = span;
        q_bst_d    = (q_n > q_low) ? ((q_n - q_low > span) ? span : q_n - q_low) : '0;
        q_n_d      = clamp($signed({4'b0000, q_n_d}) - $signed({4'b0000, q_bst_d}));
        seg_up_d   = turn_min;
        seg_step_d = turn_min ? q_bst_d : span - q_bst_d;
        seg_time_d = turn_min ? t_fall_d : t_rise_d;
        seg_turn_d = now;
        seg_acc_d  = '0;
        res_max_d  = q_n_d;
        res_min_d  = q_n_d;
        matched_d  = 2'b00;
      end
      if (idle == TFULL) begin
        turns_d   = '0;
        matched_d = 2'b00;
      end
    end else begin
      // Segment steps, timed by the accumulator over this half's ramp time
      seg_need = AW'(seg_time) * AW'(weight(seg_step, seg_n));
      seg_sum  = seg_acc + AW'(3 * seg_n);
      if (seg_step >= seg_n) begin
        seg_up_d   = ~seg_up;
        seg_step_d = '0;
        seg_acc_d  = '0;
        seg_time_d = seg_up ? t_rise : t_fall;
        seg_turn_d = now;
      end else if (seg_sum >= seg_need) begin
        q_bst_d    = seg_up ? q_bst + 1 : q_bst - 1;
        seg_step_d = seg_step + 1;
        seg_acc_d  = seg_sum - seg_need;
        if (seg_step + 1 == seg_n) begin
          seg_up_d   = ~seg_up;
          seg_step_d = '0;
          seg_acc_d  = '0;
          seg_time_d = seg_up ? t_rise : t_fall;
          seg_turn_d = now;
        end
      end else begin
        seg_acc_d = seg_sum;
      end

      // Re-time at every turning point of the whole count: a plausible half updates the learned
      // time, and the segment's own turn moves by half the error, or turns now when it is late
      if (turn_max && plausible && close4(half, t_fall)) t_fall_d = half;
      if (turn_min && plausible && close4(half, t_rise)) t_rise_d = half;
      if (turn_max) begin
        if (seg_up) begin
          seg_up_d   = 1'b0;
          seg_step_d = seg_n - q_bst_d;
          seg_acc_d  = '0;
          seg_time_d = (t_rise > now - t_max) ? t_rise - (now - t_max) : TW'(1);
          seg_turn_d = t_max;
        end else begin
          seg_time_d = shifted(seg_time, t_max, seg_turn);
        end
      end
      if (turn_min) begin
        if (!seg_up) begin
          seg_up_d   = 1'b1;
          seg_step_d = q_bst_d;
          seg_acc_d  = '0;
          seg_time_d = (t_fall > now - t_min) ? t_fall - (now - t_min) : TW'(1);
          seg_turn_d = t_min;
        end else begin
          seg_time_d = shifted(seg_time, t_min, seg_turn);
        end
      end

      res_max_d = (q_n > res_max) ? q_n : res_max;
      res_min_d = (q_n < res_min) ? q_n : res_min;

      // At each turn of the segment, a large residual in the integral count means that the
      // segment no longer fits the input: empty it into the count and learn again
      if (seg_up != seg_up_d) begin
        res_max_d = q_n;
        res_min_d = q_n;
        if (res_max - res_min >= RES_LIMIT || idle == TFULL) begin
          burst_d  = BURST_LEARN;
          q_n_d    = clamp($signed({4'b0000, q_n_d}) + $signed({4'b0000, q_bst}));
          q_bst_d  = '0;
          dir_d    = DIR_NONE;
          turns_d  = '0;
          q_max_d  = q_n;
          q_min_d  = q_n;
          t_max_d  = now;
          t_min_d  = now;
          t_turn_d = now;
          idle_d   = '0;
        end
      end
    end

    q_out = clamp($signed({4'b0000, q_n_d}) + $signed({4'b0000, q_bst_d}) + $signed({{QW{kick_d[3]}}, kick_d}));
  end

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      hi_q      <= 1'b0;   // the comparators' latches clear to "VOUT below"
      lo_q      <= 1'b1;
      side      <= SIDE_IN;
      run       <= '0;
      holdoff   <= '0;
      coarse    <= 1'b0;
      q_n       <= '0;
      q_trip    <= '0;
      coarse_up <= 1'b0;
      coarse_size <= 4'(COARSE_STEP);
      calm      <= 6'd63;
      kick      <= '0;
      sr_clock  <= '0;
      sr_acc    <= '0;
      quiet     <= '0;
      burst     <= BURST_OFF;
      q_bst     <= '0;
      seg_n     <= '0;
      seg_step  <= '0;
      seg_up    <= 1'b1;
      seg_acc   <= '0;
      t_fall    <= '0;
      t_rise    <= '0;
      now       <= '0;
      t_max     <= '0;
      t_min     <= '0;
      idle      <= '0;
      q_max     <= '0;
      q_min     <= '0;
      res_max   <= '0;
      res_min   <= '0;
      seg_time  <= '0;
      seg_turn  <= '0;
      t_turn    <= '0;
      lvl_max   <= '0;
      lvl_min   <= '0;
      dir       <= DIR_NONE;
      turns     <= '0;
      matched   <= '0;
      starting  <= 1'b1;
      flagged   <= 1'b0;
      start_long <= 1'b0;
      start_rate <= 4'd1;
      start_tick <= 3'd0;
      start_count <= 8'(START);
      sw        <= '0;
      lock      <= 1'b0;
    end else begin
      hi_q      <= hi;
      lo_q      <= lo;
      side      <= side_d;
      run       <= run_d;
      holdoff   <= holdoff_d;
      coarse    <= coarse_d;
      q_n       <= q_n_d;
      q_trip    <= q_trip_d;
      coarse_up <= coarse_up_d;
      coarse_size <= coarse_size_d;
      calm      <= calm_d;
      kick      <= kick_d;
      sr_clock  <= sr_clock_d;
      sr_acc    <= sr_acc_d;
      quiet     <= quiet_d;
      burst     <= burst_d;
      q_bst     <= q_bst_d;
      seg_n     <= seg_n_d;
      seg_step  <= seg_step_d;
      seg_up    <= seg_up_d;
      seg_acc   <= seg_acc_d;
      t_fall    <= t_fall_d;
      t_rise    <= t_rise_d;
      now       <= now + 1;
      t_max     <= t_max_d;
      t_min     <= t_min_d;
      idle      <= idle_d;
      q_max     <= q_max_d;
      q_min     <= q_min_d;
      res_max   <= res_max_d;
      res_min   <= res_min_d;
      seg_time  <= seg_time_d;
      seg_turn  <= seg_turn_d;
      t_turn    <= t_turn_d;
      lvl_max   <= lvl_max_d;
      lvl_min   <= lvl_min_d;
      dir       <= dir_d;
      turns     <= turns_d;
      matched   <= matched_d;
      starting  <= starting_d;
      flagged   <= flagged_d;
      start_long <= start_long_d;
      start_rate <= start_rate_d;
      start_tick <= start_tick_d;
      start_count <= start_count_d;
      for (int i = 0; i < UNITS; i++)
        sw[i] <= (i < int'(q_out));
      lock      <= (burst_d == BURST_LOCK);
    end

endmodule
