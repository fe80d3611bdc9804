// tinrail loop law on the fine segment: the next state for one decision

module ctrl_loop
  import ctrl_pkg::*;
#(
  parameter int BAND_LOW    = 10,    // fine count band: wider than two ratios, so a handover never
  parameter int BAND_HIGH   = 30,    // cycles, and low enough that the segment and kick fit above it
  parameter int KICK        = 6,     // proportional kick while VOUT is outside the window, fine units
  parameter int HOLDOFF     = 3,     // clocks between integral steps of one side: longer than the loop delay
  parameter int FRAC_STEP   = 1,     // the first step of an excursion is a quarter of a fine unit
  parameter int RUN_COARSE  = 5,     // same-side decisions before a coarse run
  parameter int RUN_LOCKED  = 9,     // the same while burst mode holds a segment, whose error the kick covers
  parameter int RUN_STEP    = 8,     // fine units a clock at the start of a run: one coarse unit
  parameter int RUN_MAX     = 16,    // fine units a clock once the run has doubled its step
  parameter int RUN_DOUBLE  = 4,     // clocks of a run between doublings of its step
  parameter int RUN_SKIP    = 1,     // last clocks of an excursion that its end decision has not seen
  parameter int BLEED       = 4,     // clocks over which the charge of a run's last clocks is taken back
  parameter int BLEED_GAIN  = 2,     // quarter clocks of the last level's surplus that the decisions missed
  parameter int START_RUN   = 4,     // same-side clocks in the start window before the step doubles
  parameter int START_MAX   = 4,     // largest step in the start window, fine units
  parameter int START_HOLD  = 1,     // clocks between steps of one side in the start window
  parameter int START_RELOAD = 6     // one-sided clocks in the start window after which the excursion reloads
) (
  input  loop_t              s,
  input  logic               above,
  input  logic               below,
  input  logic signed [7:0]  adjust,     // fine units moved into (+) or out of (-) the count by burst mode
  input  logic               locked,     // burst mode holds a segment
  output loop_t              n,
  output logic signed [13:0] delta       // the loop law's own change of the count, quarter units
);

  localparam int SHIFT = $clog2(RATIO);

  logic in_window, at_floor, at_ceiling, ending, reload;
  logic signed [11:0] move, total, want_fine, mean, count, level, seen, surplus;
  logic signed [9:0]  c_value, c_step, c_over, handover;
  logic [21:0]        magnitude;
  logic signed [13:0] law;

  assign in_window  = !above && !below;
  assign at_floor   = (s.coarse == '0) && (s.fine == '0);
  assign at_ceiling = (s.coarse == 7'(COARSE)) && (s.fine == 6'(FINE));


  always_comb begin
    if (in_window)  n.side = SIDE_IN;
    else if (below) n.side = SIDE_LO;
    else            n.side = SIDE_HI;
    n.run     = (n.side == SIDE_IN) ? 4'd0 : (n.side != s.side) ? 4'd1 : (s.run == 4'd15) ? s.run : s.run + 1;
    n.kick    = (n.side == SIDE_IN) ? 8'sd0 : below ? 8'(KICK) : -8'(KICK);
    n.bleed    = s.bleed;
    n.frac     = s.frac;
    if (s.side != SIDE_IN) n.last_out = s.side;
    else                   n.last_out = s.last_out;
    n.calm = (n.side != SIDE_IN) ? '0 : (s.calm == '1) ? s.calm : s.calm + 1;
    n.dither   = s.dither + s.frac;
    n.bleeding = (s.bleeding != 0) ? s.bleeding - 1 : s.bleeding;
    n.holdoff = (s.holdoff != 0) ? s.holdoff - 1 : s.holdoff;
    n.running = s.running;
    n.run_up  = s.run_up;
    n.step    = s.step;
    n.tick    = s.tick;
    move      = '0;
    c_step    = '0;
    c_value   = 10'(s.coarse);
    mean      = '0;
    magnitude = '0;
    surplus   = '0;
    law       = '0;
    n.start_step = s.start_step;
    n.start_tick = s.start_tick;

    // Excursion record: the array's level on every clock outside the window, for the
    // reload when a coarse run ends
    count = $signed({2'b00, s.coarse, 3'b000}) + $signed({6'b000000, s.fine});
    level = count + 12'(s.kick);
    if (n.side != s.side) begin
      n.first    = level;
      n.sum      = '0;
      n.sum_seen = '0;
      n.clocks   = '0;
    end else begin
      n.first    = s.first;
      n.sum      = s.sum + 22'(level - s.first);
      n.sum_seen = s.sum;
      n.clocks   = (s.clocks == '1) ? s.clocks : s.clocks + 1;
    end

    // An excursion ends at the first decision that is not of its side. After a coarse run,
    // or a long one-sided run of the start window, VOUT is then back at the threshold that
    // it left, so the array's mean level over the excursion carried the load: the count
    // reloads there.
    ending    = (s.side != SIDE_IN) && (n.side != s.side);
    reload    = ending && (s.running || (s.starting && (!s.crossed || s.clocks >= 10'(START_RELOAD))));
    seen      = (s.clocks > 10'(RUN_SKIP)) ? 12'(s.clocks - 10'(RUN_SKIP)) : 12'd1;
    magnitude = (s.sum_seen < 0) ? 22'(-s.sum_seen) : 22'(s.sum_seen);
    mean      = 12'(magnitude / 22'(seen));
    mean      = (s.sum_seen < 0) ? s.first - mean : s.first + mean;
    if (mean < 0) mean = '0;
    // VOUT starts at 0 V and meets the target from below for the first time with about
    // twice the target's slope, since its count has ramped while the target's voltage did:
    // half the count then carries the ramp
    n.crossed = s.crossed || (s.starting && ending && s.side == SIDE_LO);
    if (s.starting && !s.crossed) mean = count >>> 1;

    if (reload) begin
      n.running = 1'b0;
      n.frac    = '0;
      // the fine count keeps its place; the coarse count takes the rest, to the nearest unit
      c_value = 10'((mean - $signed({6'b000000, s.fine}) + 12'(RATIO / 2)) >>> SHIFT);
      if (c_value < 0) c_value = '0;
      if (c_value > 10'(COARSE)) c_value = 10'(COARSE);
      move = mean - $signed({6'b000000, s.fine}) - (12'(c_value) <<< SHIFT);
      if (!in_window) begin
        move      = move + (below ? 12'sd1 : -12'sd1);
        n.holdoff = 2'(HOLDOFF - 1);
      end
      // The last clocks before the reload carried charge past the threshold that the
      // decisions have not seen yet; the output gives it back over BLEED clocks.
      surplus = ((level - mean) * 12'(BLEED_GAIN)) >>> 2;
      if (s.side == SIDE_HI) surplus = -surplus;
      if (surplus > 0 && !(s.starting && !s.crossed)) begin
        surplus    = (surplus + 12'(BLEED / 2)) / 12'(BLEED);
        if (surplus > 12'sd120) surplus = 12'sd120;
        n.bleed    = (s.side == SIDE_LO) ? -8'(surplus) : 8'(surplus);
        n.bleeding = 3'(BLEED);
      end
    end else if (s.starting && !s.crossed) begin
      // Start, until VOUT first meets the ramping target: no coarse run, since the
      // comparators cannot see VOUT below their wake level. The step starts at one fine
      // unit and doubles after each START_RUN clocks of one side, so the count follows the
      // ramp's current; a decision of the other side or inside starts again at one.
      if (n.side == SIDE_IN || n.side != s.side) begin
        n.start_step = 5'd1;
        n.start_tick = 3'd0;
      end else if (s.start_tick == 3'(START_RUN - 1)) begin
        n.start_tick = 3'd0;
        if (s.start_step < 5'(START_MAX)) n.start_step = s.start_step << 1;
      end else begin
        n.start_tick = s.start_tick + 1;
      end
      if (s.holdoff == 0 || n.side != s.side) begin
        if (below)      move = 12'(s.start_step);
        else if (above) move = -12'(s.start_step);
        if (!in_window) n.holdoff = 2'(START_HOLD - 1);
      end
    end else if (s.running) begin
      // Coarse steps, doubling every RUN_DOUBLE clocks up to RUN_MAX
      if (s.step >= 7'(RATIO)) c_step = s.run_up ? 10'(s.step >> SHIFT) : -10'(s.step >> SHIFT);
      else                     move   = s.run_up ? 12'(s.step) : -12'(s.step);
      if (s.tick == 3'(RUN_DOUBLE - 1)) begin
        n.tick = 3'd0;
        if (s.step < 7'(RUN_MAX)) n.step = s.step << 1;
      end else begin
        n.tick = s.tick + 1;
      end
    end else if (!in_window) begin
      if (n.side != s.side) begin
        // First decision of a side: one integral step and the kick. After an excursion of
        // the other side, or a long stay inside, the step is a quarter unit, so that the
        // count settles between two codes: one fine unit moves VOUT's equilibrium by
        // 10-17 mV at 2 mA over corners, more than the 6 mV window. Frequent excursions of
        // one side, which a moving load or input makes, take whole units.
        if ((below && at_ceiling) || (above && at_floor)) begin
          // nothing left to move at an end of the array
        end else if (FRAC_STEP != 0 && (s.last_out != n.side || s.calm == '1)) begin
          n.frac = below ? s.frac + 2'd1 : s.frac - 2'd1;
          if (below && s.frac == 2'd3)       move = 12'sd1;
          else if (above && s.frac == 2'd0)  move = -12'sd1;
        end else begin
          move = below ? 12'sd1 : -12'sd1;
        end
        n.holdoff = 2'(HOLDOFF - 1);
      end else if (s.run >= (locked ? 4'(RUN_LOCKED - 1) : 4'(RUN_COARSE - 1)) && s.bleeding == 0
                   && !(below && at_ceiling) && !(above && at_floor)) begin
        // A run of one side: coarse steps from this clock on
        n.running = 1'b1;
        n.run_up  = below;
        n.step    = 7'(RUN_STEP);
        n.tick    = 3'd1;
        if (RUN_STEP >= RATIO) c_step = below ? 10'(RUN_STEP / RATIO) : -10'(RUN_STEP / RATIO);
        else                   move   = below ? 12'(RUN_STEP) : -12'(RUN_STEP);
      end else if (s.holdoff == 0) begin
        move      = below ? 12'sd1 : -12'sd1;
        n.holdoff = 2'(HOLDOFF - 1);
      end
    end

    if (n.bleeding != 0) n.kick = n.bleed;

    // Coarse steps go to the coarse count; what its ends stop goes to the fine count
    c_over = '0;
    if (c_value + c_step > 10'(COARSE)) c_over = c_value + c_step - 10'(COARSE);
    else if (c_value + c_step < 0)      c_over = c_value + c_step;
    c_value = c_value + c_step - c_over;
    move    = move + (12'(c_over) <<< SHIFT);


    // The fine count takes the integral steps and burst mode's moves; whole coarse units
    // are handed over while it is outside its band, so the array current barely changes
    total    = $signed({6'b000000, s.fine}) + move + 12'(adjust);
    handover = '0;
    if (total > 12'(BAND_HIGH)) begin
      handover = 10'((total - 12'(BAND_HIGH) + 12'(RATIO - 1)) >>> SHIFT);
      if (handover > 10'(COARSE) - c_value) handover = 10'(COARSE) - c_value;
    end else if (total < 12'(BAND_LOW)) begin
      handover = -10'((12'(BAND_LOW) - total + 12'(RATIO - 1)) >>> SHIFT);
      if (-handover > c_value) handover = -c_value;
    end
    n.coarse  = 7'(c_value + handover);
    want_fine = total - (12'(handover) <<< SHIFT);
    if (want_fine < 0)              n.fine = '0;
    else if (want_fine > 12'(FINE)) n.fine = 6'(FINE);
    else                            n.fine = 6'(want_fine);

    // The loop law's own change of the count, clipped at the ends of the array
    law = 14'(c_value) * 14'(RATIO) + $signed({8'b00000000, s.fine}) + 14'(move);
    if (law < 0) law = '0;
    if (law > 14'(COARSE * RATIO + FINE)) law = 14'(COARSE * RATIO + FINE);
    delta = ((law - $signed({4'b0000, s.coarse, 3'b000}) - $signed({8'b00000000, s.fine})) <<< 2)
            + 14'($signed({1'b0, n.frac}) - $signed({1'b0, s.frac}));

    // Start window: ends after START clocks, or at once when the first decisions after
    // release are not "below" (VOUT was already charged when the reset ended)
    n.starting    = s.starting && (s.start_count != 0) && !((s.start_count > 9'(START_WINDOW - 4)) && !below);
    n.start_count = n.starting ? s.start_count - 1 : '0;
  end

endmodule
