// tinrail burst mode: slew-rate detector and NLSC segment, the next state for one decision

module ctrl_burst
  import ctrl_pkg::*;
#(
  parameter int SEGMENT    = 24,    // largest burst segment, fine units; beyond the fine segment it lends coarse units
  parameter int SR_PERIOD  = 8,     // slew-rate interval, clocks
  parameter int SR_K       = 10,    // quarter units: below the 12 that the loop law's steps reach in an interval
  parameter int SR_QUALIFY = 4,     // quiet intervals before learning
  parameter int TURN_HYST  = 6,     // quarter units of count change that confirm a turning point
  parameter int SPAN_MIN   = 10,    // quarter units: smallest learned swing; a DC dither spans less
  parameter int SPAN_EXTRA = 2,     // the count's swing falls short of the ripple's by the kick's share
  parameter int HALF_MIN   = 15,    // plausible half period of the input ripple, clocks
  parameter int HALF_MAX   = 500,
  parameter int LEAD       = 10,    // clocks by which the count's turning points lag the input ripple's
  parameter int PHASE_MAX  = 8      // largest re-timing of the segment at one turning point, clocks
) (
  input  burst_state_t       s,
  input  logic               burst_en,
  input  logic signed [13:0] delta,     // the loop law's change of the count, quarter units
  input  logic               running,   // the loop law's present state
  input  logic               starting,
  input  logic               above,
  input  logic               at_floor,
  input  logic signed [7:0]  kick,      // the loop law's kick, fine units
  output burst_state_t       n,
  output logic signed [7:0]  adjust,    // fine units into the count
  output logic               transient
);

  localparam logic [TW-1:0] T_LOW  = TW'(HALF_MIN);
  localparam logic [TW-1:0] T_HIGH = TW'(HALF_MAX);

  logic signed [7:0]    sr_sum;
  logic                 turn_hi, turn_lo, leave, plausible;
  logic [TW-1:0]        half, centre_hi, centre_lo;
  logic signed [TW:0]   shift;
  logic [TW-1:0]        steps;
  logic signed [25:0]   total, slope, target, whole, lag, scale;
  logic signed [RW-1:0] res_next, track, span, units, level;
  logic [TW+7:0]        need, sum;
  logic signed [8:0]    move;
  logic [1:0]           w;

  // Interval weight in thirds: fast (2) near the input ripple's minimum, where the units
  // carry least and the count must move fastest; medium (3); slow (4)
  function automatic logic [1:0] weight(input logic up, input logic [5:0] step, input logic [5:0] count);
    logic [5:0] third, position;
    third    = count / 3;
    position = up ? count - 6'd1 - step : step;    // steps counted from the ripple's minimum
    if (position < third)                return 2'd2;
    else if (position >= count - third)  return 2'd0;   // 0 stands for 4
    else                                 return 2'd3;
  endfunction

  // One step towards a value
  function automatic logic [TW-1:0] toward(input logic [TW-1:0] value, input logic [TW-1:0] goal);
    if (goal > value && value < T_HIGH)     return value + 1;
    else if (goal < value && value > T_LOW) return value - 1;
    else                                    return value;
  endfunction

  always_comb begin
    // Slew-rate detector: the count's change over SR_PERIOD clocks, every clock counted
    sr_sum = s.sr_acc + ((delta > 14'sd100) ? 8'sd100 : (delta < -14'sd100) ? -8'sd100 : 8'(delta));
    if (sr_sum > 8'sd100) sr_sum = 8'sd100;
    if (sr_sum < -8'sd100) sr_sum = -8'sd100;
    n.sr_clock = (s.sr_clock == 3'(SR_PERIOD - 1)) ? 3'd0 : s.sr_clock + 1;
    transient  = (s.sr_clock == 3'(SR_PERIOD - 1)) && (sr_sum > 8'(SR_K) || sr_sum < -8'(SR_K));
    n.sr_acc   = (s.sr_clock == 3'(SR_PERIOD - 1)) ? 8'sd0 : sr_sum;
    if (s.sr_clock == 3'(SR_PERIOD - 1)) n.flagged = transient;
    else                                 n.flagged = s.flagged;
    if (transient || running || starting)
      n.quiet = '0;
    else if (s.sr_clock == 3'(SR_PERIOD - 1) && s.quiet != 3'(SR_QUALIFY))
      n.quiet = s.quiet + 1;
    else
      n.quiet = s.quiet;

    res_next = s.res + RW'(delta);
    n.res    = res_next;
    n.now    = s.now + 1;

    n.burst     = s.burst;
    n.dir       = s.dir;
    n.ext_hi    = s.ext_hi;
    n.ext_lo    = s.ext_lo;
    n.lvl_hi    = s.lvl_hi;
    n.lvl_lo    = s.lvl_lo;
    n.t_hi      = s.t_hi;
    n.t_hi_end  = s.t_hi_end;
    n.t_lo      = s.t_lo;
    n.t_lo_end  = s.t_lo_end;
    n.t_turn    = s.t_turn;
    n.idle      = (s.idle == '1) ? s.idle : s.idle + 1;
    n.turns     = s.turns;
    n.have_fall = s.have_fall;
    n.have_rise = s.have_rise;
    n.t_fall    = s.t_fall;
    n.t_rise    = s.t_rise;
    n.seg_n     = s.seg_n;
    n.q_bst     = s.q_bst;
    n.seg_step  = s.seg_step;
    n.seg_up    = s.seg_up;
    n.seg_time  = s.seg_time;
    n.seg_len   = s.seg_len;
    n.seg_acc   = s.seg_acc;
    n.base      = s.base;
    n.sum_first  = s.sum_first;
    n.sum_second = s.sum_second;
    n.sum_last   = s.sum_last;
    n.have_last  = s.have_last;
    n.have_full  = s.have_full;
    n.last_shift = s.last_shift;
    move        = '0;
    half        = '0;
    span        = '0;
    units       = '0;
    level       = '0;
    need        = '0;
    sum         = '0;
    shift       = '0;
    steps       = '0;
    total       = '0;
    slope       = '0;
    target      = '0;
    whole       = '0;
    lag         = '0;
    scale       = '0;
    w           = '0;

    // Turning points of the count (learning) or of the count and the segment together
    // (locked), each confirmed by a change of TURN_HYST and timed at the middle of the
    // clocks that it dwells on its extreme
    track     = res_next + ((s.burst == BURST_LOCK) ? $signed({8'b0, s.q_bst, 2'b00}) + s.base : '0);
    centre_hi = s.t_hi + ((s.t_hi_end - s.t_hi) >> 1);
    centre_lo = s.t_lo + ((s.t_lo_end - s.t_lo) >> 1);
    turn_hi   = 1'b0;
    turn_lo   = 1'b0;
    if (track > s.ext_hi) begin
      n.ext_hi   = track;
      n.t_hi     = s.now;
      n.t_hi_end = s.now;
    end else if (track == s.ext_hi) begin
      n.t_hi_end = s.now;
    end
    if (track < s.ext_lo) begin
      n.ext_lo   = track;
      n.t_lo     = s.now;
      n.t_lo_end = s.now;
    end else if (track == s.ext_lo) begin
      n.t_lo_end = s.now;
    end
    if (s.dir != DIR_DOWN && track + RW'(TURN_HYST) <= s.ext_hi) begin
      turn_hi    = 1'b1;
      half       = centre_hi - s.t_turn;
      span       = s.ext_hi - s.lvl_lo;
      n.dir      = DIR_DOWN;
      n.t_turn   = centre_hi;
      n.lvl_hi   = s.ext_hi;
      n.ext_lo   = track;
      n.t_lo     = s.now;
      n.t_lo_end = s.now;
    end else if (s.dir != DIR_UP && track >= s.ext_lo + RW'(TURN_HYST)) begin
      turn_lo    = 1'b1;
      half       = centre_lo - s.t_turn;
      span       = s.lvl_hi - s.ext_lo;
      n.dir      = DIR_UP;
      n.t_turn   = centre_lo;
      n.lvl_lo   = s.ext_lo;
      n.ext_hi   = track;
      n.t_hi     = s.now;
      n.t_hi_end = s.now;
    end
    if (turn_hi || turn_lo) begin
      n.idle  = '0;
      n.turns = (s.turns == 2'd3) ? s.turns : s.turns + 1;
    end
    plausible = (half >= T_LOW) && (half <= T_HIGH);

    // Burst mode ends on a transient; once locked, the segment's own error can carry a single
    // interval past K, so a transient there is two intervals in a row, or a coarse run
    leave = (s.burst != BURST_OFF) && (!burst_en || running || starting || (above && at_floor)
                                       || (transient && (s.burst != BURST_LOCK || s.flagged)));

    if (leave || s.burst == BURST_OFF) begin
      // Off: the segment goes back into the count, so the array current does not move
      move     = 9'(s.q_bst);
      n.q_bst  = '0;
      if (!leave && burst_en && s.quiet == 3'(SR_QUALIFY)) n.burst = BURST_LEARN;
      else                                                n.burst = BURST_OFF;
      n.dir      = DIR_NONE;
      n.turns    = '0;
      n.ext_hi   = res_next;
      n.ext_lo   = res_next;
      n.t_hi     = s.now;
      n.t_hi_end = s.now;
      n.t_lo     = s.now;
      n.t_lo_end = s.now;
      n.t_turn   = s.now;
      n.idle     = '0;
      n.have_fall = 1'b0;
      n.have_rise = 1'b0;
    end else if (s.burst == BURST_LEARN) begin
      // The first turning point's extreme can be where learning began, so the timing starts
      // at the second; each later one measures a half period.
      if (turn_hi && s.turns >= 2'd2) begin
        n.t_fall    = half;
        n.have_fall = plausible;
      end
      if (turn_lo && s.turns >= 2'd2) begin
        n.t_rise    = half;
        n.have_rise = plausible;
      end
      if (s.idle == '1 || ((turn_hi || turn_lo) && s.turns >= 2'd2 && half < T_LOW)) begin
        // no ripple, or a dither faster than any input ripple
        n.turns     = '0;
        n.have_fall = 1'b0;
        n.have_rise = 1'b0;
      end

      if ((turn_hi || turn_lo) && s.turns == 2'd3 && n.have_fall && n.have_rise && span >= RW'(SPAN_MIN)
          && span <= RW'(4 * SEGMENT)) begin
        // Lock: the segment takes over the count's swing above the last minimum, so the
        // array current does not move, and continues the ramp that the count is on. The
        // count's turning points lag the ripple's by about LEAD clocks.
        n.burst  = BURST_LOCK;
        units    = (span + 16'sd2) >>> 2;
        n.seg_n  = 6'(units) + 6'(SPAN_EXTRA);
        if (turn_hi) begin
          level      = (res_next - s.lvl_lo + 16'sd2) >>> 2;
          n.q_bst    = 6'((level > units) ? units : (level < 0) ? '0 : level);
          n.seg_up   = 1'b0;
          n.seg_len  = n.t_rise;
          n.seg_time = s.now - centre_hi + TW'(LEAD);
          n.seg_step = n.seg_n - n.q_bst;
        end else begin
          level      = (res_next - s.ext_lo + 16'sd2) >>> 2;
          n.q_bst    = 6'((level > units) ? units : (level < 0) ? '0 : level);
          n.seg_up   = 1'b1;
          n.seg_len  = n.t_fall;
          n.seg_time = s.now - centre_lo + TW'(LEAD);
          n.seg_step = n.q_bst;
        end
        n.seg_acc = '0;
        move      = -9'(n.q_bst);
        // the tracker goes on with the count and the segment together
        n.base    = -$signed({8'b0, n.q_bst, 2'b00});
        n.sum_first  = '0;
        n.sum_second = '0;
        n.have_last  = 1'b0;
        n.have_full  = 1'b0;
        n.last_shift = '0;
      end
    end else begin
      // Locked. Steps of the segment, timed by an accumulator so that the ramp's N steps
      // fill its learned time with intervals weighted 2/3, 1 and 4/3.
      n.seg_time = s.seg_time + 1;
      if (s.seg_step < s.seg_n) begin
        w    = weight(s.seg_up, s.seg_step, s.seg_n);
        need = (TW+8)'(s.seg_len) * ((w == 2'd0) ? (TW+8)'(4) : (TW+8)'(w));
        sum  = s.seg_acc + (TW+8)'(3 * s.seg_n);
        if (sum >= need) begin
          n.q_bst    = s.seg_up ? ((s.q_bst < s.seg_n) ? s.q_bst + 1 : s.q_bst) : ((s.q_bst != 0) ? s.q_bst - 1 : s.q_bst);
          n.seg_step = s.seg_step + 1;
          n.seg_acc  = sum - need;
        end else begin
          n.seg_acc  = sum;
        end
      end

      // Corrections, once a ramp, from the count and the segment together, which follow the
      // ripple wherever the segment's error carries VOUT out of the window: summed over the
      // ramp's two halves, their difference measures the ripple's slope, which sets the
      // segment's size; and the sum over a rising ramp less that over the falling one
      // measures how far the segment lags the ripple. Both sums are insensitive to the
      // other error, since a shifted ramp has the same slope and a scaled one the same mean.
      total = 26'(track) + 26'(kick) * 26'sd4;
      // an odd ramp leaves its middle clock out, so that both halves hold as many clocks
      if (s.seg_time < (s.seg_len >> 1))                      n.sum_first  = s.sum_first + 26'(total);
      else if (s.seg_time >= s.seg_len - (s.seg_len >> 1))    n.sum_second = s.sum_second + 26'(total);
      if (n.seg_time >= n.seg_len) begin
        // the ripple's swing over the ramp, quarter units times the ramp's clocks
        slope  = s.seg_up ? n.sum_second - n.sum_first : n.sum_first - n.sum_second;
        target = (slope <= 0) ? '0 : slope / 26'(s.seg_len);
        if (target > 26'(SEGMENT)) target = 26'(SEGMENT);
        // half the way, at most two units a ramp; less than a quarter of the segment means
        // that the ripple has stopped. The first ramp after LOCK is partial and is skipped.
        if (s.have_last) begin
          if (target * 4 < 26'(s.seg_n))             n.seg_n = '0;
          else if (target > 26'(s.seg_n) + 26'd3)    n.seg_n = s.seg_n + 6'd2;
          else if (target > 26'(s.seg_n))            n.seg_n = s.seg_n + 6'd1;
          else if (target + 26'd3 < 26'(s.seg_n))    n.seg_n = s.seg_n - 6'd2;
          else if (target < 26'(s.seg_n))            n.seg_n = s.seg_n - 6'd1;
        end
        if (n.q_bst > n.seg_n) begin
          move    = 9'(n.q_bst - n.seg_n);
          n.base  = s.base + RW'($signed({move, 2'b00}));
          n.q_bst = n.seg_n;
        end
        // positive: higher while the segment rises, so the segment lags, by the difference
        // of the means times T / 2N; half of that is taken
        whole = (n.sum_first + n.sum_second) / $signed({15'b0, s.seg_len});
        if (s.have_last && s.have_full && s.seg_n != 0) begin
          lag   = (s.seg_up ? whole - s.sum_last : s.sum_last - whole) * $signed({15'b0, s.seg_len});
          scale = 26'(s.seg_n) * 26'd16;
          steps = '0;
          for (int k = 1; k <= PHASE_MAX; k++)
            if ((lag < 0 ? -lag : lag) >= scale * 26'(k)) steps = TW'(k);
          shift = (lag < 0) ? -$signed({1'b0, steps}) : $signed({1'b0, steps});
        end
        n.sum_last   = whole;
        n.have_last  = 1'b1;
        n.have_full  = s.have_last;
        n.sum_first  = '0;
        n.sum_second = '0;
      end

      // End of a ramp: the other ramp starts from where this one stands, shortened by the
      // lag found (lengthened by a lead); a second correction of the same sense trims the
      // learned half period, so that a steady frequency error is followed
      if (n.seg_time >= n.seg_len) begin
        n.seg_up   = ~s.seg_up;
        n.seg_time = '0;
        n.seg_len  = s.seg_up ? n.t_rise : n.t_fall;
        if (shift > 0)      n.seg_len = (n.seg_len > TW'(shift) + T_LOW) ? n.seg_len - TW'(shift) : T_LOW;
        else if (shift < 0) n.seg_len = n.seg_len + TW'(-shift);
        if (shift != 0 && (shift > 0) == (s.last_shift > 0) && s.last_shift != 0) begin
          if (s.seg_up) n.t_fall = toward(s.t_fall, (shift > 0) ? T_LOW : T_HIGH);
          else          n.t_rise = toward(s.t_rise, (shift > 0) ? T_LOW : T_HIGH);
        end
        n.last_shift = (shift > 0) ? 2'sd1 : (shift < 0) ? -2'sd1 : 2'sd0;
        n.seg_acc  = '0;
        n.seg_step = s.seg_up ? n.seg_n - n.q_bst : n.q_bst;
      end

      // A segment corrected down to nothing: the ripple has stopped, and the segment goes
      // back into the count
      if (n.seg_n < 6'd2) begin
        n.burst = BURST_OFF;
        move    = move + 9'(n.q_bst);
        n.q_bst = '0;
      end
    end

    adjust = 8'(move);
  end

endmodule
