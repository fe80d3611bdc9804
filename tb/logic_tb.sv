// tinrail controller's self-checking bench around the real-number model
//
// The checks of tb/ctrl_tb.sv with model/tinrail_model.sv as the plant in place of the
// tabulated one: the switch array's unit law, the gate buffers' delays, the comparators'
// offset, delay and window, the board's straps, C and ESR at the corner of the parameter
// file found with -I (model/params/CORNER), and the controller RTL inside the model.
// benches/logic_bench.sh runs it and prints the failures.
//
// Left out, with their reasons: the start-up cases (start from 0 V behind the ramping
// soft-start target, and with the latches left uncleared), since the model holds the
// thresholds at their final values and has no comparator wake level; the DC, ripple,
// load-ramp, recovery, load-step, locked-fall and resynchronisation cases all run.
`timescale 1ns/1ps

module logic_tb;

  `include "tinrail_params.svh"

  real vin_dc = 1.1, ripple_pp = 0.0, ripple_hz = 1.0e6, ripple_phase = 0.0;
  real iload = 2.0e-3, iload_from = 2.0e-3, iload_to = 2.0e-3, edge_start = 0.0, edge_ns = 100.0;
  real r_load = 0.0;
  real v_source = 1.1, vout;
  real t_release = 0.0;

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

  function automatic real triangle(input real t);
    real x;
    x = t * ripple_hz + ripple_phase;
    x = x - $floor(x);
    return (x < 0.5) ? (4.0 * x - 1.0) : (3.0 - 4.0 * x);
  endfunction

  function automatic real ripple_position(input real t);
    real x;
    x = t * ripple_hz + ripple_phase;
    return x - $floor(x);
  endfunction

  // Observers of VOUT at every plant step
  real v_min, v_max, v_sum;
  int  v_count;
  bit  observe = 1'b0;

  // Buck output and load, every 0.25 ns; the model steps its output node itself
  always #0.25 begin
    real t, frac;
    t = $realtime * 1e-9;
    v_source = vin_dc + 0.5 * ripple_pp * triangle(t);
    if (r_load > 0.0) begin
      iload = (vout > 0.0) ? vout / r_load : 0.0;
    end else begin
      frac = (t * 1e9 - edge_start) / edge_ns;
      if (frac < 0.0) frac = 0.0;
      if (frac > 1.0) frac = 1.0;
      iload = iload_from + (iload_to - iload_from) * frac;
    end
  end

  always #0.5 if (observe) begin
    if (vout < v_min) v_min = vout;
    if (vout > v_max) v_max = vout;
    v_sum += vout;
    v_count++;
  end

  // The count in fine units that the array needs at (VIN, VOUT 0.8 V) for a load
  function automatic real needed(input real v_in, input real amps);
    return amps / unit_current(1'b1, v_in, v_in - 0.8);
  endfunction

  // VOUT every nanosecond from t_release
  real trace_t [$], trace_v [$];
  bit  trace_on = 1'b0;

  always #1 if (trace_on && rst_n) begin
    trace_t.push_back($realtime - t_release);
    trace_v.push_back(vout);
  end

  // Observers of the count, once a clock
  int  q_min_seen, q_max_seen, toggles, flags, coarse_clocks;
  int  steps_in_excursion, worst_steps, excursions;
  bit  lock_seen, lock_lost;
  logic [127:0] sw_last;

  function automatic int count_now();
    return 8 * int'(plant.u_ctrl.loop_q.coarse) + int'(plant.u_ctrl.loop_q.fine);
  endfunction

  always @(posedge clk) begin
    int q;
    if (observe) begin
      q = count_now();
      if (q < q_min_seen) q_min_seen = q;
      if (q > q_max_seen) q_max_seen = q;
      toggles += $countones(sw ^ sw_last);
      if (plant.u_ctrl.transient) flags++;
      if (plant.u_ctrl.loop_q.running) coarse_clocks++;
      if (lock) lock_seen = 1'b1;
      if (lock_seen && !lock) lock_lost = 1'b1;
      if (plant.u_ctrl.delta != 0 && !plant.u_ctrl.loop_q.running) steps_in_excursion++;
      if (plant.u_ctrl.pick == 2'd0 && plant.u_ctrl.loop_q.side != ctrl_pkg::SIDE_IN) begin
        if (steps_in_excursion > worst_steps) worst_steps = steps_in_excursion;
        excursions++;
      end
      if (plant.u_ctrl.pick == 2'd0) steps_in_excursion = 0;
    end
    sw_last = sw;
  end

  // Per-clock record for design work: +trace=FILE
  int trace_fd = 0;
  always @(posedge clk)
    if (trace_fd != 0 && rst_n)
      $fdisplay(trace_fd, "%0.1f %0.5f %0.5f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0.5f", $realtime, vout, plant.vin_core, plant.u_ctrl.loop_q.coarse,
                plant.u_ctrl.loop_q.fine, plant.u_ctrl.burst_q.q_bst, plant.u_ctrl.loop_q.kick, plant.u_ctrl.loop_q.running, (plant.u_ctrl.pick == 2'd2), (plant.u_ctrl.pick == 2'd1),
                plant.u_ctrl.burst_q.burst, plant.u_ctrl.loop_q.starting, iload * 1e3);

  task automatic start_observing();
    v_min = 10.0;
    v_max = -10.0;
    v_sum = 0.0;
    v_count = 0;
    q_min_seen = 100000;
    q_max_seen = -100000;
    toggles = 0;
    flags = 0;
    coarse_clocks = 0;
    lock_seen = 1'b0;
    lock_lost = 1'b0;
    steps_in_excursion = 0;
    worst_steps = 0;
    excursions = 0;
    observe = 1'b1;
  endtask

  function automatic real v_mean();
    return (v_count > 0) ? v_sum / v_count : 0.0;
  endfunction

  task automatic wait_us(input real us);
    #(us * 1000.0);
  endtask

  task automatic set_load(input real amps);
    r_load = 0.0;
    iload_from = amps;
    iload_to = amps;
  endtask

  // Release with the thresholds at final, VOUT at 0.8 V and the count at 0; the load comes on
  // 40 ns after the release in 100 ns, as in the top-level decks
  task automatic power_up(input real amps, input real v_in);
    rst_n = 1'b0;
    vin_dc = v_in;
    plant.vc = 0.8;
    plant.VOUT = 0.8;
    r_load = 0.0;
    iload_from = 0.0;
    iload_to = amps;
    edge_start = $realtime + 80.0;
    edge_ns = 100.0;
    #40;
    rst_n = 1'b1;
    t_release = $realtime;
  endtask

  // Segment against the input ripple: a segment top should meet a VIN minimum
  real phase_worst, n_worst;
  int  tops;
  bit  watch_phase = 1'b0;

  always @(posedge clk) begin
    real x, n_true;
    if (watch_phase && plant.u_ctrl.burst_q.burst == ctrl_pkg::BURST_LOCK && plant.u_ctrl.burst_q.seg_up && !plant.u_ctrl.burst_next.seg_up) begin
      x = ripple_position($realtime * 1e-9);
      if (x > 0.5) x = x - 1.0;
      x = (x < 0.0) ? -x : x;
      if (x > phase_worst) phase_worst = x;
      n_true = needed(vin_dc - 0.5 * ripple_pp, iload) - needed(vin_dc + 0.5 * ripple_pp, iload);
      x = plant.u_ctrl.burst_q.seg_n - n_true;
      x = (x < 0.0) ? -x : x;
      if (x > n_worst) n_worst = x;
      tops++;
    end
  end

  task automatic start_phase_watch();
    phase_worst = 0.0;
    n_worst = 0.0;
    tops = 0;
    watch_phase = 1'b1;
  endtask

  // Verdicts
  int passed = 0, failed = 0, missed = 0;
  string known_misses [$];

  function automatic bit listed(input string name);
    foreach (known_misses[i])
      if (known_misses[i] == name) return 1'b1;
    return 1'b0;
  endfunction

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s: %s", name, detail);
    end else if (listed(name)) begin
      missed++;
      $display("MISS %s (listed): %s", name, detail);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  task automatic read_misses(input string path);
    int fd, code;
    string line;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $fatal(1, "cannot read the list of known misses %s", path);
    end
    while (!$feof(fd)) begin
      code = $fgets(line, fd);
      if (code > 0 && line.len() > 1 && line.substr(0, 0) != "#")
        known_misses.push_back(line.substr(0, line.len() - 2));
    end
    $fclose(fd);
  endtask

  function automatic bit selected(input string name);
    string item;
    int start;
    if (cases == "all") return 1'b1;
    start = 0;
    for (int i = 0; i <= cases.len(); i++) begin
      if (i == cases.len() || cases.substr(i, i) == ",") begin
        item = cases.substr(start, i - 1);
        if (item == name) return 1'b1;
        start = i + 1;
      end
    end
    return 1'b0;
  endfunction

  function automatic real period_clocks(input real hz);
    return 1.0e8 / hz;
  endfunction

  function automatic int learned_period();
    return int'(plant.u_ctrl.burst_q.t_fall) + int'(plant.u_ctrl.burst_q.t_rise);
  endfunction

  // Wait for LOCK at most max_us; returns the time from now, or -1
  task automatic wait_lock(input real max_us, output real us);
    real t0;
    t0 = $realtime;
    us = -1.0;
    fork
      begin
        wait (lock === 1'b1);
        us = ($realtime - t0) * 1e-3;
      end
      wait_us(max_us);
    join_any
    disable fork;
  endtask

  // DC loads: the count spans at most 2 adjacent codes once settled, one integral step per
  // excursion, no LOCK
  task automatic dc_sweep();
    bit locked_any;
    int steps, seen;
    locked_any = 1'b0;
    burst_en = 1'b1;
    ripple_pp = 0.0;
    power_up(1.5e-3, 1.1);
    wait_us(3.0);
    for (int k = 0; k <= 10; k++) begin
      real amps;
      amps = 1.5e-3 + k * 0.1e-3;
      set_load(amps);
      start_observing();
      wait_us(2.0);
      locked_any |= lock_seen;
      steps = worst_steps;
      seen = excursions;
      start_observing();
      wait_us(2.0);
      observe = 1'b0;
      locked_any |= lock_seen;
      if (worst_steps > steps) steps = worst_steps;
      seen += excursions;
      check($sformatf("%s_dc_%0.2fmA_codes", corner, amps * 1e3),
            q_max_seen >= q_min_seen && q_max_seen - q_min_seen <= 2 && v_max - v_min <= 0.012,
            $sformatf("count %0d..%0d, VOUT p-p %0.2f mV", q_min_seen, q_max_seen, (v_max - v_min) * 1e3));
      check($sformatf("%s_dc_%0.2fmA_steps", corner, amps * 1e3), seen > 0 && steps <= 1 && coarse_clocks == 0,
            $sformatf("%0d integral steps in the worst of %0d excursions, %0d coarse clocks", steps, seen, coarse_clocks));
    end
    check($sformatf("%s_dc_no_lock", corner), !locked_any,
          locked_any ? "LOCK rose at a DC input" : "LOCK stayed low over the DC sweep, 44 us");
  endtask

  // 1 MHz input ripple at 2 mA: LOCK rises, the period is learned; ripple and toggles with burst on and off
  task automatic ripple(input bit enable, output real pp, output real per_period);
    real t_lock;
    int period_at_lock;
    burst_en = enable;
    ripple_pp = 0.05;
    ripple_hz = 1.0e6;
    ripple_phase = 0.0;
    power_up(2.0e-3, 1.1);
    if (enable) begin
      wait_us(1.0);
      start_observing();
      wait_lock(9.0, t_lock);
      if (t_lock >= 0.0) t_lock += 1.0;
      period_at_lock = learned_period();
      check($sformatf("%s_ripple_lock", corner), t_lock > 0.0 && t_lock <= 3.5,
            $sformatf("LOCK %0.2f us after release, N = %0d, T_F = %0d, T_R = %0d clocks",
                      t_lock, plant.u_ctrl.burst_q.seg_n, plant.u_ctrl.burst_q.t_fall, plant.u_ctrl.burst_q.t_rise));
      if (t_lock < 3.5) wait_us(3.5 - (t_lock > 0.0 ? t_lock : 0.0));
      observe = 1'b0;
      check($sformatf("%s_ripple_period", corner),
            t_lock > 0.0 && learned_period() >= 98 && learned_period() <= 102,
            $sformatf("T_F + T_R = %0d clocks at LOCK, %0d 3.5 us after release, against 100", period_at_lock, learned_period()));
      check($sformatf("%s_ripple_no_flag", corner), v_count > 0 && flags == 0 && coarse_clocks == 0,
            $sformatf("%0d slew-rate flags and %0d coarse clocks under the ripple from 1 us after release", flags, coarse_clocks));
    end else begin
      wait_us(3.5);
    end
    start_observing();
    start_phase_watch();
    wait_us(4.0);
    observe = 1'b0;
    watch_phase = 1'b0;
    pp = (v_count > 0) ? (v_max - v_min) * 1e3 : 1.0e3;
    per_period = toggles / 4.0;
    if (enable)
      check($sformatf("%s_ripple_held", corner), lock_seen && !lock_lost && tops >= 3 && phase_worst * 100.0 <= 3.0 && n_worst <= 1.0,
            $sformatf("LOCK %s over 3.5-7.5 us, %0d segment tops, worst %0.1f clocks from VIN's minimum, N off the need by %0.2f",
                      lock_lost ? "lost" : lock_seen ? "held" : "low", tops, phase_worst * 100.0, n_worst));
    $display("INFO %s burst %0d: VOUT p-p %0.2f mV, mean %0.2f mV off 0.8 V, %0.1f toggles per ripple period",
             corner, enable, pp, (v_mean() - 0.8) * 1e3, per_period);
  endtask

  // A load ramp that the integral loop must follow raises the slew-rate flag
  real ramp_rate = 0.35;

  task automatic load_ramp();
    real amps, rate, unit;
    burst_en = 1'b1;
    ripple_pp = 0.0;
    power_up(2.0e-3, 1.1);
    wait_us(3.0);
    // 0.35 fine units of array current per clock for 40 clocks: faster than K allows the
    // integral steps (0.31 a clock), about as fast as they can go (0.37)
    unit = unit_current(1'b1, 1.1, 0.3);
    rate = ramp_rate * unit / 10.0;
    amps = 2.0e-3 + 40.0 * 10.0 * rate;
    edge_start = $realtime;
    edge_ns = 400.0;
    iload_from = 2.0e-3;
    iload_to = amps;
    start_observing();
    wait_us(0.6);
    observe = 1'b0;
    edge_ns = 100.0;
    check($sformatf("%s_sr_ramp", corner), flags > 0,
          $sformatf("%0d slew-rate flags on a ramp of 2 to %0.2f mA in 400 ns, %0d clocks of coarse runs", flags, amps * 1e3, coarse_clocks));
  endtask

  // Recovery from count 0 with the thresholds at final: the load comes on after the release
  // in 100 ns, as in the regulation deck
  task automatic recovery(input real amps, input real v_in);
    real settle;
    bit out_seen;
    burst_en = 1'b1;
    ripple_pp = 0.0;
    iload_from = 0.0;
    iload_to = amps;
    r_load = 0.0;
    rst_n = 1'b0;
    vin_dc = v_in;
    plant.vc = 0.8;
    plant.VOUT = 0.8;
    edge_start = $realtime + 80.0;
    #40;
    rst_n = 1'b1;
    t_release = $realtime;
    trace_t.delete();
    trace_v.delete();
    trace_on = 1'b1;
    start_observing();
    wait_us(2.0);
    observe = 1'b0;
    trace_on = 1'b0;
    // settled: VOUT within 0.797-0.803 V +-10 mV from here on
    settle = 0.0;
    foreach (trace_t[i])
      if (trace_v[i] > 0.813 || trace_v[i] < 0.787) settle = trace_t[i] * 1e-3;
    check($sformatf("%s_recover_%0.0fmA_%0.2fV", corner, amps * 1e3, v_in),
          v_count > 0 && v_max - 0.8 <= 0.040 && settle <= 0.45,
          $sformatf("from count 0: peak %0.1f mV above 0.8 V, minimum %0.1f mV, within 10 mV of the window %0.2f us after release",
                    (v_max - 0.8) * 1e3, v_min * 1e3, settle));
    vin_dc = 1.1;
  endtask

  // 1 to 5 mA in 100 ns, started at each phase of the slew-rate detector
  task automatic load_step(input int phase);
    real v_start, lowest, highest, low_late, high_late;
    int at_lowest;
    burst_en = 1'b1;
    ripple_pp = 0.0;
    power_up(1.0e-3, 1.1);
    wait_us(2.0);
    start_observing();
    wait_us(1.0);
    v_start = v_mean();
    observe = 1'b0;
    while (plant.u_ctrl.burst_q.sr_clock != 3'(phase)) @(posedge clk);
    edge_start = $realtime;
    iload_from = 1.0e-3;
    iload_to = 5.0e-3;
    t_release = $realtime;
    trace_t.delete();
    trace_v.delete();
    trace_on = 1'b1;
    wait_us(3.0);
    trace_on = 1'b0;
    lowest = 10.0;
    at_lowest = 0;
    for (int i = 0; i < trace_t.size() && trace_t[i] < 1000.0; i++)
      if (trace_v[i] < lowest) begin
        lowest = trace_v[i];
        at_lowest = i;
      end
    highest = -10.0;
    low_late = 10.0;
    high_late = -10.0;
    // The overshoot is the highest point anywhere after the edge: a later, deeper dip must not
    // hide a peak between the two dips
    for (int i = 0; i < trace_t.size(); i++) begin
      if (trace_v[i] > highest) highest = trace_v[i];
    end
    for (int i = at_lowest; i < trace_t.size(); i++) begin
      if (trace_t[i] >= 1000.0 && trace_v[i] < low_late) low_late = trace_v[i];
      if (trace_t[i] >= 1000.0 && trace_v[i] > high_late) high_late = trace_v[i];
    end
    check($sformatf("%s_step_phase%0d_undershoot", corner, phase), trace_t.size() > 2000 && v_start - lowest <= 0.080,
          $sformatf("undershoot %0.1f mV from %0.1f mV, %0.0f ns after the edge began",
                    (v_start - lowest) * 1e3, v_start * 1e3, trace_t[at_lowest]));
    check($sformatf("%s_step_phase%0d_overshoot", corner, phase), trace_t.size() > 2000 && highest - v_start <= 0.040,
          $sformatf("then %0.1f mV above the start", (highest - v_start) * 1e3));
    check($sformatf("%s_step_phase%0d_settled", corner, phase), trace_t.size() > 2000 && high_late - low_late <= 0.012,
          $sformatf("VOUT p-p %0.2f mV from 1 to 3 us after the step", (high_late - low_late) * 1e3));
    set_load(1.0e-3);
  endtask

  // Locked at a load, the load falls to 0.2 mA: burst mode must end within 0.5 us with the
  // segment cleared, and VOUT stay within 25 mV of 0.8 V from 2 us after the fall
  task automatic fall_while_locked(input real amps);
    real t_lock, worst, t_left;
    int bst_at_leave;
    string name;
    name = $sformatf("%s_locked_fall_%0.0fmA", corner, amps * 1e3);
    burst_en = 1'b1;
    ripple_pp = 0.05;
    ripple_hz = 1.0e6;
    ripple_phase = 0.0;
    power_up(amps, 1.1);
    wait_lock(20.0, t_lock);
    wait_us(2.0);
    $display("INFO %s at %0.0f mA: LOCK %0d, N = %0d", corner, amps * 1e3, lock, plant.u_ctrl.burst_q.seg_n);
    if (lock !== 1'b1) begin
      check(name, 1'b0, $sformatf("not locked at %0.0f mA 2 us after LOCK first rose (%0.2f us), so nothing was tested", amps * 1e3, t_lock));
      return;
    end
    edge_start = $realtime;
    iload_from = amps;
    iload_to = 0.2e-3;
    t_left = -1.0;
    bst_at_leave = -1;
    fork
      begin
        wait (plant.u_ctrl.burst_q.burst == ctrl_pkg::BURST_OFF);
        t_left = ($realtime - edge_start) * 1e-3;
        @(posedge clk);
        bst_at_leave = plant.u_ctrl.burst_q.q_bst;
      end
      wait_us(2.0);
    join_any
    disable fork;
    if ($realtime - edge_start < 2000.0) #(2000.0 - ($realtime - edge_start));
    start_observing();
    wait_us(2.0);
    observe = 1'b0;
    worst = ((v_max - 0.8) > (0.8 - v_min)) ? v_max - 0.8 : 0.8 - v_min;
    check(name,
          t_left >= 0.0 && t_left <= 0.5 && bst_at_leave == 0 && v_count > 0 && worst <= 0.025,
          $sformatf("burst mode left %0.2f us after the fall with Q_BST %0d; VOUT %0.1f..%0.1f mV from 2 to 4 us",
                    t_left, bst_at_leave, v_min * 1e3, v_max * 1e3));
  endtask

  // Segment against an input ripple: tops within 3 clocks of VIN's minimum, N within one of
  // the need's swing, LOCK held throughout
  task automatic segment_check(input string name, input real hz, input real span_us);
    real pp, want;
    int period;
    want = period_clocks(hz);
    start_observing();
    start_phase_watch();
    wait_us(span_us);
    observe = 1'b0;
    watch_phase = 1'b0;
    period = learned_period();
    pp = (v_max - v_min) * 1e3;
    check(name,
          lock_seen && !lock_lost && lock === 1'b1 && tops >= 2 && phase_worst * want <= 3.0 && n_worst <= 1.0 && pp <= 12.0,
          $sformatf("LOCK %s, T_F + T_R %0d clocks against %0.1f, %0d segment tops, worst %0.1f clocks from VIN's minimum, N off by %0.2f, VOUT p-p %0.2f mV",
                    lock_lost ? "lost" : "held", period, want, tops, phase_worst * want, n_worst, pp));
  endtask

  task automatic set_ripple_hz(input real hz);
    real t, x;
    t = $realtime * 1e-9;
    x = t * ripple_hz + ripple_phase;
    ripple_hz = hz;
    ripple_phase = x - t * hz;
  endtask

  // Ripple asynchronous to the clock, frequency changes while locked, and a ripple stop
  task automatic resynchronise();
    real t_lock, t_stop, t_empty;
    bit relocked, was_locked;
    burst_en = 1'b1;
    ripple_pp = 0.05;
    ripple_hz = 0.9331e6;
    ripple_phase = 0.0;
    power_up(2.0e-3, 1.1);
    wait_lock(10.0, t_lock);
    wait_us(2.0);
    segment_check($sformatf("%s_async_ripple", corner), 0.9331e6, 4.0);

    for (int k = 0; k < 2; k++) begin
      real hz;
      hz = (k == 0) ? 0.96e6 : 1.04e6;
      ripple_phase = 0.0;
      ripple_hz = 1.0e6;
      power_up(2.0e-3, 1.1);
      wait_lock(10.0, t_lock);
      wait_us(1.0);
      if (lock === 1'b1) begin
        set_ripple_hz(hz);
        wait_us(3.0);
        segment_check($sformatf("%s_ripple_1_to_%0.2fMHz", corner, hz * 1e-6), hz, 3.0);
      end else begin
        check($sformatf("%s_ripple_1_to_%0.2fMHz", corner, hz * 1e-6), 1'b0, "never locked at 1 MHz, so nothing was tested");
      end
    end

    // Stop at a crossing of the mean, so that VIN does not jump
    while (!(ripple_position($realtime * 1e-9) > 0.25 && ripple_position($realtime * 1e-9) < 0.26)) #0.25;
    was_locked = (lock === 1'b1);
    ripple_pp = 0.0;
    t_stop = $realtime;
    t_empty = -1.0;
    fork
      begin
        wait (plant.u_ctrl.burst_q.q_bst == 0 && plant.u_ctrl.burst_q.burst != ctrl_pkg::BURST_LOCK);
        t_empty = $realtime - t_stop;
      end
      wait_us(10.0);
    join_any
    disable fork;
    start_observing();
    wait_us(4.0);
    observe = 1'b0;
    relocked = lock_seen;
    check($sformatf("%s_ripple_stop", corner),
          was_locked && t_empty >= 0.0 && t_empty <= 1000.0 && !relocked,
          $sformatf("%s; segment empty %0.0f ns after the stop, LOCK %s in the next 4 us",
                    was_locked ? "locked at the stop" : "not locked at the stop, so nothing was tested",
                    t_empty, relocked ? "rose again" : "stayed low"));
  endtask

  initial begin
    string misses;
    real pp_on, pp_off, toggles_on, toggles_off;
    if (!$value$plusargs("corner=%s", corner)) corner = "tt";
    if (!$value$plusargs("misses=%s", misses)) misses = "tests/cases/logic_known_misses.txt";
    if (!$value$plusargs("cases=%s", cases)) cases = "all";
    read_misses(misses);
    if ($value$plusargs("trace=%s", misses)) trace_fd = $fopen(misses, "w");
    $display("corner %s (model): coarse unit %0.3f mA, fine unit %0.3f mA at VIN 1.1 V, VSD 0.3 V; 1 MHz ripple at 2 mA spans %0.2f fine units",
             corner, unit_current(1'b0, 1.1, 0.3) * 1e3, unit_current(1'b1, 1.1, 0.3) * 1e3,
             needed(1.075, 2.0e-3) - needed(1.125, 2.0e-3));
    #20;

    if (selected("dc")) begin
      $display("DC loads 1.5 to 2.5 mA");
      dc_sweep();
    end
    if (selected("ripple")) begin
      $display("Ripple, burst on and off");
      ripple(1'b1, pp_on, toggles_on);
      ripple(1'b0, pp_off, toggles_off);
      check($sformatf("%s_ripple_pp", corner), pp_on <= 12.0 && pp_on < pp_off,
            $sformatf("%0.2f mV with burst mode, %0.2f mV without", pp_on, pp_off));
      check($sformatf("%s_toggles", corner), toggles_on < toggles_off,
            $sformatf("%0.1f toggles per period with burst mode, %0.1f without", toggles_on, toggles_off));
    end
    if (selected("ramp")) begin
      $display("Slew-rate flag on a load ramp");
      load_ramp();
    end
    if (selected("recovery")) begin
      $display("Recovery from count 0");
      recovery(2.0e-3, 1.1);
      recovery(10.0e-3, 0.95);
      recovery(10.0e-3, 1.0);
      recovery(10.0e-3, 1.32);
      recovery(0.2e-3, 1.32);
    end
    if (selected("step")) begin
      $display("Load steps");
      for (int phase = 0; phase < 8; phase++) load_step(phase);
    end
    if (selected("fall")) begin
      $display("Load fall while locked");
      fall_while_locked(6.0e-3);
      fall_while_locked(3.0e-3);
    end
    if (selected("resync")) begin
      $display("Asynchronous, moving and stopped ripple");
      resynchronise();
    end
    if (selected("start"))
      $display("NOT RUN start-up cases: the model holds the thresholds at their final values (no soft start) and has no comparator wake level");

    $display("%0d passed, %0d failed", passed, failed);
    if (missed != 0) $display("%0d listed misses", missed);
    if (passed + failed + missed == 0) $fatal(1, "no check ran");
    // benches/logic_bench.sh counts the failures from the lines above
    $finish;
  end

endmodule
