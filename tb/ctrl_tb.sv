// tinrail controller against a behavioural plant
`timescale 1ns/1ps

module ctrl_tb;

  // Plant at the corner given by +corner=ss|tt|ff: unit currents from the kit's models
  // (tests/cases/plant, written by tb/gen_plant.py), 4.7 nF with its ESR, the 1.1 ohm of
  // the VIN source and strap
  localparam int NV = 11, NS = 29;
  real table_coarse [NV][NS];
  real table_fine [NV][NS];
  real v_wake;
  real c_out = 4.7e-9, esr = 0.05, r_in = 1.1;
  real dt = 0.25e-9;

  real vin_dc = 1.1, ripple_pp = 0.0, ripple_hz = 1.0e6, ripple_phase = 0.0;
  real iload = 2.0e-3, iload_from = 2.0e-3, iload_to = 2.0e-3, edge_start = 0.0, edge_ns = 100.0;
  real r_load = 0.0;
  real vin, vc, vout, i_array;
  int  n_fine, n_coarse;

  // Soft-start target: close to linear over t_ramp_ns from RST_N release, with an exponential tail
  bit  ramp_on = 1'b0;
  real t_release = 0.0, t_ramp_ns = 1000.0;
  real target = 1.0, ramp_lin, target_start = 0.2;
  real v_high, v_low;
  bit  hi_clear = 1'b0, lo_clear = 1'b1;   // the latches clear to "VOUT below"

  logic         clk = 1'b0, rst_n = 1'b0, hi = 1'b0, lo = 1'b1, burst_en = 1'b1;
  logic [127:0] sw, sw_gate;
  logic         lock;
  string        corner, cases;

  tinrail_ctrl dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .hi       (hi),
    .lo       (lo),
    .burst_en (burst_en),
    .sw       (sw),
    .lock     (lock),
    .seg_n    ()
  );

  // Parameter trials while designing: +define+TUNE=\"file\" with defparam lines
`ifdef TUNE
  `include `TUNE
`endif

  always #5 clk = ~clk;

  // Gate buffers: the array follows SW 0.5 ns later
  always @(sw) sw_gate <= #0.5 sw;

  always @(sw_gate) begin
    n_fine   = $countones(sw_gate[47:0]);
    n_coarse = $countones(sw_gate[127:48]);
  end

  // Window comparators decide on the falling edge and resolve 3 ns later
  // An NMOS-input comparator decides only while the higher of its inputs is above V_WAKE;
  // below it the latch keeps its last value, and reset clears it.
  always @(negedge clk) begin
    real sampled, high, low;
    sampled = vout;
    high = v_high;
    low = v_low;
    #3;
    if (!rst_n) begin
      hi = hi_clear;
      lo = lo_clear;
    end else begin
      if (((sampled > high) ? sampled : high) > v_wake) hi = sampled > high;
      if (((sampled > low) ? sampled : low) > v_wake) lo = sampled < low;
    end
  end

  task automatic read_plant(input string path);
    int fd, code, rows, cols;
    real vin_at, vsd_at, coarse, fine;
    string line;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot read the plant table %s", path);
    code = $fgets(line, fd);
    code = $fgets(line, fd);
    code = $fscanf(fd, "%d %d\n", rows, cols);
    if (code != 2 || rows != NV || cols != NS) $fatal(1, "plant table %s: wrong size", path);
    for (int i = 0; i < NV; i++)
      for (int k = 0; k < NS; k++) begin
        code = $fscanf(fd, "%f %f %e %e\n", vin_at, vsd_at, coarse, fine);
        if (code != 4) $fatal(1, "plant table %s: unreadable row %0d", path, i * NS + k);
        table_coarse[i][k] = coarse;
        table_fine[i][k] = fine;
      end
    $fclose(fd);
  endtask

  // Unit current at (VIN, VSD), bilinear between the table's points
  function automatic real unit_current(input bit is_fine, input real v_in, input real v_sd);
    real x, y, fx, fy, a, b, c, d;
    int i, k;
    if (v_sd <= 0.0) return 0.0;
    x = (v_in - 0.90) / 0.05;
    y = v_sd / 0.05;
    if (x < 0.0) x = 0.0;
    if (x > NV - 1.001) x = NV - 1.001;
    if (y > NS - 1.001) y = NS - 1.001;
    i = $rtoi(x);
    k = $rtoi(y);
    fx = x - i;
    fy = y - k;
    if (is_fine) begin
      a = table_fine[i][k]; b = table_fine[i + 1][k]; c = table_fine[i][k + 1]; d = table_fine[i + 1][k + 1];
    end else begin
      a = table_coarse[i][k]; b = table_coarse[i + 1][k]; c = table_coarse[i][k + 1]; d = table_coarse[i + 1][k + 1];
    end
    return (1.0 - fy) * ((1.0 - fx) * a + fx * b) + fy * ((1.0 - fx) * c + fx * d);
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

  // Output node: the units into 4.7 nF with its ESR
  always #0.25 begin
    real t, frac, i_net, v_source;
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
    if (ramp_on) begin
      // The ladder's hold capacitors charge at a near-constant rate up to about 0.71 of
      // final, then settle exponentially; they are not empty at release (VREF_L 0.16 V in
      // a tt start-up run of the whole regulator)
      if (!rst_n) target = target_start;
      else begin
        ramp_lin = 0.25 / t_ramp_ns;
        if ((1.0 - target) * 0.25 / (0.29 * t_ramp_ns) < ramp_lin) ramp_lin = (1.0 - target) * 0.25 / (0.29 * t_ramp_ns);
        target = target + ramp_lin;
      end
    end else begin
      target = 1.0;
    end
    v_high = 0.803 * target;
    v_low = 0.797 * target;
    vin = v_source - r_in * i_array;
    i_array = n_fine * unit_current(1'b1, vin, vin - vout) + n_coarse * unit_current(1'b0, vin, vin - vout);
    i_net = i_array - iload;
    vc = vc + i_net * dt / c_out;
    vout = vc + esr * i_net;
    if (observe) begin
      if (vout < v_min) v_min = vout;
      if (vout > v_max) v_max = vout;
      v_sum += vout;
      v_count++;
    end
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
    return 8 * int'(dut.loop_q.coarse) + int'(dut.loop_q.fine);
  endfunction

  always @(posedge clk) begin
    int q;
    if (observe) begin
      q = count_now();
      if (q < q_min_seen) q_min_seen = q;
      if (q > q_max_seen) q_max_seen = q;
      toggles += $countones(sw ^ sw_last);
      if (dut.transient) flags++;
      if (dut.loop_q.running) coarse_clocks++;
      if (lock) lock_seen = 1'b1;
      if (lock_seen && !lock) lock_lost = 1'b1;
      if (dut.delta != 0 && !dut.loop_q.running) steps_in_excursion++;
      if (dut.pick == 2'd0 && dut.loop_q.side != ctrl_pkg::SIDE_IN) begin
        if (steps_in_excursion > worst_steps) worst_steps = steps_in_excursion;
        excursions++;
      end
      if (dut.pick == 2'd0) steps_in_excursion = 0;
    end
    sw_last = sw;
  end

  // Per-clock record for design work: +trace=FILE
  int trace_fd = 0;
  always @(posedge clk)
    if (trace_fd != 0 && rst_n)
      $fdisplay(trace_fd, "%0.1f %0.5f %0.5f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0.5f", $realtime, vout, vin, dut.loop_q.coarse,
                dut.loop_q.fine, dut.burst_q.q_bst, dut.loop_q.kick, dut.loop_q.running, (dut.pick == 2'd2), (dut.pick == 2'd1),
                dut.burst_q.burst, dut.loop_q.starting, iload * 1e3);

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
    ramp_on = 1'b0;
    vin_dc = v_in;
    vc = 0.8;
    vout = 0.8;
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
    if (watch_phase && dut.burst_q.burst == ctrl_pkg::BURST_LOCK && dut.burst_q.seg_up && !dut.burst_next.seg_up) begin
      x = ripple_position($realtime * 1e-9);
      if (x > 0.5) x = x - 1.0;
      x = (x < 0.0) ? -x : x;
      if (x > phase_worst) phase_worst = x;
      n_true = needed(vin_dc - 0.5 * ripple_pp, iload) - needed(vin_dc + 0.5 * ripple_pp, iload);
      x = dut.burst_q.seg_n - n_true;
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
    return int'(dut.burst_q.t_fall) + int'(dut.burst_q.t_rise);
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
                      t_lock, dut.burst_q.seg_n, dut.burst_q.t_fall, dut.burst_q.t_rise));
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
    vc = 0.8;
    vout = 0.8;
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
    while (dut.burst_q.sr_clock != 3'(phase)) @(posedge clk);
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
    $display("INFO %s at %0.0f mA: LOCK %0d, N = %0d", corner, amps * 1e3, lock, dut.burst_q.seg_n);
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
        wait (dut.burst_q.burst == ctrl_pkg::BURST_OFF);
        t_left = ($realtime - edge_start) * 1e-3;
        @(posedge clk);
        bst_at_leave = dut.burst_q.q_bst;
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
        wait (dut.burst_q.q_bst == 0 && dut.burst_q.burst != ctrl_pkg::BURST_LOCK);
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

  // Start from VOUT = 0 V behind the ramping target, a resistive load
  task automatic start_up(input real ramp_ns, input real amps, input bit cleared, output int ramp_coarse);
    burst_en = 1'b1;
    ripple_pp = 0.0;
    rst_n = 1'b0;
    hi_clear = cleared ? 1'b0 : 1'b1;
    lo_clear = cleared ? 1'b1 : 1'b0;
    ramp_on = 1'b1;
    t_ramp_ns = ramp_ns;
    vin_dc = (corner == "ss") ? 0.95 : (corner == "tt") ? 1.1 : 1.32;
    vc = 0.0;
    vout = 0.0;
    r_load = 0.8 / amps;
    #40;
    rst_n = 1'b1;
    t_release = $realtime;
    ramp_coarse = 0;
    fork
      repeat (int'(ramp_ns / 10.0) + 10) begin
        @(posedge clk);
        if (dut.loop_q.running && !dut.loop_q.crossed) ramp_coarse++;
      end
      wait_us(4.0);
    join
    hi_clear = 1'b0;
    lo_clear = 1'b1;
    ramp_on = 1'b0;
    vin_dc = 1.1;
  endtask

  task automatic start_case(input real ramp_ns, input real amps, input bit cleared);
    real final_v, peak, settle;
    int ramp_coarse, samples;
    trace_t.delete();
    trace_v.delete();
    trace_on = 1'b1;
    start_up(ramp_ns, amps, cleared, ramp_coarse);
    trace_on = 1'b0;
    // Final value: the mean over 3 to 4 us after release
    final_v = 0.0;
    samples = 0;
    for (int i = 0; i < trace_t.size(); i++)
      if (trace_t[i] >= 3000.0) begin
        final_v += trace_v[i];
        samples++;
      end
    final_v = (samples > 0) ? final_v / samples : 10.0;
    settle = -1.0;
    peak = -10.0;
    for (int i = 0; i < trace_t.size(); i++) begin
      if (trace_v[i] - final_v > peak) peak = trace_v[i] - final_v;
      if (trace_v[i] > final_v + 0.010 || trace_v[i] < final_v - 0.010) settle = trace_t[i];
    end
    settle = (settle + 1.0) * 1e-3;
    if (cleared) begin
      check($sformatf("%s_start_%0.1fus_%0.1fmA_coarse", corner, ramp_ns * 1e-3, amps * 1e3), ramp_coarse == 0,
            $sformatf("%0d clocks of coarse runs before VOUT first met the ramping target", ramp_coarse));
      check($sformatf("%s_start_%0.1fus_%0.1fmA_settle", corner, ramp_ns * 1e-3, amps * 1e3),
            samples > 500 && settle <= 2.0,
            $sformatf("within 10 mV of %0.1f mV %0.2f us after release", final_v * 1e3, settle));
      check($sformatf("%s_start_%0.1fus_%0.1fmA_overshoot", corner, ramp_ns * 1e-3, amps * 1e3),
            samples > 500 && peak <= 0.040,
            $sformatf("peak %0.1f mV above final", peak * 1e3));
    end else begin
      $display("INFO %s start T_RAMP %0.1f us, %0.1f mA, latches left at HI = 1, LO = 0 (a clear that failed): settled %0.2f us, peak %0.1f mV above final",
               corner, ramp_ns * 1e-3, amps * 1e3, settle, peak * 1e3);
    end
  endtask

  initial begin
    string misses;
    real pp_on, pp_off, toggles_on, toggles_off;
    if (!$value$plusargs("corner=%s", corner)) corner = "tt";
    if (!$value$plusargs("misses=%s", misses)) misses = "tests/cases/ctrl_known_misses.txt";
    if (!$value$plusargs("cases=%s", cases)) cases = "all";
    read_misses(misses);
    if ($value$plusargs("trace=%s", misses)) trace_fd = $fopen(misses, "w");
    if (corner == "ss")      v_wake = 0.55;
    else if (corner == "tt") v_wake = 0.45;
    else if (corner == "ff") v_wake = 0.40;
    else $fatal(1, "unknown corner %s", corner);
    read_plant({"tests/cases/plant/", corner, ".txt"});
    $display("corner %s: coarse unit %0.3f mA, fine unit %0.3f mA at VIN 1.1 V, VSD 0.3 V; 1 MHz ripple at 2 mA spans %0.2f fine units; comparators decide above %0.2f V",
             corner, unit_current(1'b0, 1.1, 0.3) * 1e3, unit_current(1'b1, 1.1, 0.3) * 1e3,
             needed(1.075, 2.0e-3) - needed(1.125, 2.0e-3), v_wake);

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
    if (selected("start")) begin
      $display("Start-up from 0 V behind the ramping target");
      for (int r = 0; r < 3; r++)
        for (int l = 0; l < 2; l++) begin
          start_case((r == 0) ? 700.0 : (r == 1) ? 1000.0 : 1400.0, (l == 0) ? 0.2e-3 : 10.0e-3, 1'b1);
        end
      for (int l = 0; l < 2; l++)
        start_case(1000.0, (l == 0) ? 0.2e-3 : 10.0e-3, 1'b0);
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (missed != 0) $display("%0d listed misses", missed);
    if (passed + failed + missed == 0) $fatal(1, "no check ran");
    if (failed != 0) $fatal(1, "%0d checks failed", failed);
    $finish;
  end

endmodule
