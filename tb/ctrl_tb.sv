// tinrail controller against a behavioural plant
`timescale 1ns/1ps

module ctrl_tb;

  // Plant at the corner given by +corner=ss|tt|ff (unit currents at VSD 0.3 V, VIN 1.1 V)
  real i_coarse, i_fine, g_coarse, g_fine;
  real c_out = 4.7e-9, esr = 0.05;
  real v_high = 0.803, v_low = 0.797;
  real dt = 0.25e-9;

  real vin_dc = 1.1, ripple_pp = 0.0, ripple_hz = 1.0e6, ripple_phase = 0.0;
  real iload = 2.0e-3, iload_from = 2.0e-3, iload_to = 2.0e-3, edge_start = 0.0, edge_ns = 100.0;
  real vin, vc, vout, i_array;
  int  n_fine, n_coarse;

  logic         clk = 1'b0, rst_n = 1'b0, hi = 1'b1, lo = 1'b0, burst_en = 1'b1;
  logic [127:0] sw, sw_gate;
  logic         lock;
  string        corner;

  tinrail_ctrl dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .hi       (hi),
    .lo       (lo),
    .burst_en (burst_en),
    .sw       (sw),
    .lock     (lock)
  );

  always #5 clk = ~clk;

  // Gate buffers: the array follows SW 0.5 ns later
  always @(sw) sw_gate <= #0.5 sw;

  always @(sw_gate) begin
    n_fine   = $countones(sw_gate[47:0]);
    n_coarse = $countones(sw_gate[127:48]);
  end

  // Window comparators decide on the falling edge and resolve 3 ns later
  always @(negedge clk) begin
    real sampled;
    sampled = vout;
    #3;
    if (rst_n) begin
      hi = sampled > v_high;
      lo = sampled < v_low;
    end
  end

  function automatic real triangle(input real t);
    real x;
    x = t * ripple_hz + ripple_phase;
    x = x - $floor(x);
    return (x < 0.5) ? (4.0 * x - 1.0) : (3.0 - 4.0 * x);
  endfunction

  // Output node: linear triode units into 4.7 nF with its ESR
  always #0.25 begin
    real t, frac, i_net;
    t = $realtime * 1e-9;
    vin = vin_dc + 0.5 * ripple_pp * triangle(t);
    frac = (t * 1e9 - edge_start) / edge_ns;
    if (frac < 0.0) frac = 0.0;
    if (frac > 1.0) frac = 1.0;
    iload = iload_from + (iload_to - iload_from) * frac;
    i_array = (n_fine * g_fine + n_coarse * g_coarse) * (vin - vout);
    if (i_array < 0.0) i_array = 0.0;
    i_net = i_array - iload;
    vc = vc + i_net * dt / c_out;
    vout = vc + esr * i_net;
  end

  // Observers
  real    v_min, v_max, v_sum;
  int     v_count, q_min_seen, q_max_seen, toggles;
  int     steps_in_excursion, worst_steps, excursions;
  logic   observe = 1'b0;
  logic [127:0] sw_last;

  always @(posedge clk) begin
    if (observe) begin
      if (vout < v_min) v_min = vout;
      if (vout > v_max) v_max = vout;
      v_sum += vout;
      v_count++;
      if (dut.q_n < q_min_seen) q_min_seen = dut.q_n;
      if (dut.q_n > q_max_seen) q_max_seen = dut.q_n;
      toggles += $countones(sw ^ sw_last);
      if (dut.step_up || dut.step_down) steps_in_excursion++;
      if (dut.in_window && dut.side != dut.SIDE_IN) begin
        if (steps_in_excursion > worst_steps) worst_steps = steps_in_excursion;
        excursions++;
      end
      if (dut.in_window) steps_in_excursion = 0;
    end
    sw_last = sw;
  end

  task automatic start_observing();
    v_min = 10.0;
    v_max = -10.0;
    v_sum = 0.0;
    v_count = 0;
    q_min_seen = 1000;
    q_max_seen = -1;
    toggles = 0;
    steps_in_excursion = 0;
    worst_steps = 0;
    excursions = 0;
    observe = 1'b1;
  endtask

  task automatic wait_us(input real us);
    #(us * 1000.0);
  endtask

  task automatic set_load(input real amps);
    iload_from = amps;
    iload_to = amps;
  endtask

  task automatic power_up(input real amps);
    rst_n = 1'b0;
    vc = 0.8;
    vout = 0.8;
    set_load(amps);
    #40;
    rst_n = 1'b1;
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

  // DC loads: the count dithers over at most 3 adjacent codes, one integral step per excursion
  task automatic dc_sweep();
    power_up(1.5e-3);
    ripple_pp = 0.0;
    wait_us(3.0);
    for (int k = 0; k <= 20; k++) begin
      real amps;
      amps = 1.5e-3 + k * 0.05e-3;
      set_load(amps);
      wait_us(2.0);
      start_observing();
      wait_us(2.0);
      observe = 1'b0;
      check($sformatf("%s_dc_%0.2fmA_codes", corner, amps * 1e3), q_max_seen - q_min_seen <= 2,
            $sformatf("count %0d..%0d, VOUT p-p %0.2f mV", q_min_seen, q_max_seen, (v_max - v_min) * 1e3));
      check($sformatf("%s_dc_%0.2fmA_steps", corner, amps * 1e3), worst_steps <= 1,
            $sformatf("%0d integral steps in the worst of %0d excursions", worst_steps, excursions));
    end
  endtask

  // 1 MHz input ripple at 2 mA: LOCK rises, N is learned; ripple and toggles with burst on and off
  task automatic ripple(input bit enable, output real pp, output real per_period);
    real t_lock;
    burst_en = enable;
    ripple_pp = 0.05;
    ripple_hz = 1.0e6;
    power_up(2.0e-3);
    t_lock = -1.0;
    fork
      begin
        wait (lock === 1'b1);
        t_lock = $realtime;
      end
      wait_us(20.0);
    join_any
    disable fork;
    if (enable) begin
      check($sformatf("%s_ripple_lock", corner), t_lock > 0.0,
            $sformatf("LOCK at %0.2f us, N = %0d, T_F = %0d, T_R = %0d clocks",
                      t_lock * 1e-3, dut.seg_n, dut.t_fall, dut.t_rise));
      if (t_lock < 0.0) wait_us(1.0);
      else wait_us(1.0);
    end else begin
      wait_us(6.0);
    end
    start_observing();
    wait_us(4.0);
    observe = 1'b0;
    pp = (v_max - v_min) * 1e3;
    per_period = toggles / 4.0;
    $display("INFO %s burst %0d: VOUT p-p %0.2f mV, mean %0.2f mV off 0.8 V, %0.1f toggles per ripple period",
             corner, enable, pp, (v_sum / v_count - 0.8) * 1e3, per_period);
  endtask

  // 1 to 5 mA in 100 ns, started at each phase of the slew-rate detector
  task automatic load_step(input int phase);
    real v_start, undershoot, settled_pp;
    burst_en = 1'b1;
    ripple_pp = 0.0;
    power_up(1.0e-3);
    wait_us(3.0);
    start_observing();
    wait_us(1.0);
    v_start = v_sum / v_count;
    observe = 1'b0;
    while (dut.sr_clock != 3'(phase)) @(posedge clk);
    edge_start = $realtime;
    $display("INFO %s step at %0.0f ns", corner, edge_start);
    iload_from = 1.0e-3;
    iload_to = 5.0e-3;
    start_observing();
    wait_us(1.5);
    undershoot = (v_start - v_min) * 1e3;
    observe = 1'b0;
    check($sformatf("%s_step_phase%0d_undershoot", corner, phase), undershoot <= 80.0,
          $sformatf("undershoot %0.1f mV, then %0.1f mV above the start", undershoot, (v_max - v_start) * 1e3));
    start_observing();
    wait_us(2.0);
    observe = 1'b0;
    settled_pp = (v_max - v_min) * 1e3;
    check($sformatf("%s_step_phase%0d_settled", corner, phase), settled_pp <= 12.0,
          $sformatf("VOUT p-p %0.2f mV from 1.5 to 3.5 us after the step", settled_pp));
    set_load(1.0e-3);
  endtask

  // Locked at 6 mA, the load falls to 0.2 mA: burst mode must end and VOUT return
  task automatic fall_while_locked();
    real mean;
    burst_en = 1'b1;
    ripple_pp = 0.05;
    ripple_hz = 1.0e6;
    power_up(6.0e-3);
    fork
      wait (lock === 1'b1);
      wait_us(20.0);
    join_any
    disable fork;
    wait_us(2.0);
    $display("INFO %s locked at 6 mA: LOCK %0d, N = %0d", corner, lock, dut.seg_n);
    edge_start = $realtime;
    iload_from = 6.0e-3;
    iload_to = 0.2e-3;
    wait_us(4.0);
    start_observing();
    wait_us(2.0);
    observe = 1'b0;
    mean = v_sum / v_count;
    check($sformatf("%s_locked_fall_6_to_0.2mA", corner), mean > 0.785 && mean < 0.815,
          $sformatf("mean VOUT %0.1f mV 4 to 6 us after the fall, LOCK %0d", mean * 1e3, lock));
  endtask

  // Ripple asynchronous to the clock, then a frequency change, then no ripple
  task automatic asynchronous_ripple();
    real pp;
    burst_en = 1'b1;
    ripple_pp = 0.05;
    ripple_hz = 0.9731e6;
    power_up(2.0e-3);
    wait_us(10.0);
    ripple_hz = 0.9331e6;
    wait_us(20.0);
    start_observing();
    wait_us(10.0);
    observe = 1'b0;
    pp = (v_max - v_min) * 1e3;
    check($sformatf("%s_async_ripple", corner), pp <= 12.0,
          $sformatf("VOUT p-p %0.2f mV over 10 us, 20 us after the ripple moved to 0.933 MHz", pp));
    ripple_pp = 0.0;
    wait_us(10.0);
    start_observing();
    wait_us(5.0);
    observe = 1'b0;
    pp = (v_max - v_min) * 1e3;
    check($sformatf("%s_ripple_stop", corner), pp <= 12.0,
          $sformatf("VOUT p-p %0.2f mV once the ripple stopped, LOCK %0d", pp, lock));
  endtask

  initial begin
    string misses;
    real pp_on, pp_off, toggles_on, toggles_off;
    if (!$value$plusargs("corner=%s", corner)) corner = "tt";
    if (!$value$plusargs("misses=%s", misses)) misses = "tests/cases/ctrl_known_misses.txt";
    read_misses(misses);
    if (corner == "ss")
      i_coarse = 0.35e-3;
    else if (corner == "tt")
      i_coarse = 0.55e-3;
    else if (corner == "ff")
      i_coarse = 1.30e-3;
    else begin
      $fatal(1, "unknown corner %s", corner);
    end
    i_fine = i_coarse / 4.0;
    g_coarse = i_coarse / 0.3;
    g_fine = i_fine / 0.3;
    $display("corner %s: coarse unit %0.3f mA, fine unit %0.3f mA at VSD 0.3 V", corner, i_coarse * 1e3, i_fine * 1e3);

    $display("DC loads 1.5 to 2.5 mA");
    dc_sweep();
    $display("Ripple, burst on and off");
    ripple(1'b1, pp_on, toggles_on);
    ripple(1'b0, pp_off, toggles_off);
    check($sformatf("%s_ripple_pp", corner), pp_on <= 12.0, $sformatf("%0.2f mV with burst mode", pp_on));
    check($sformatf("%s_toggles", corner), toggles_on < toggles_off,
          $sformatf("%0.1f toggles per period with burst mode, %0.1f without", toggles_on, toggles_off));
    $display("Load steps");
    for (int phase = 0; phase < 8; phase++) load_step(phase);
    $display("Mode changes");
    fall_while_locked();
    asynchronous_ripple();

    $display("%0d passed, %0d failed", passed, failed);
    if (missed != 0) $display("%0d listed misses", missed);
    if (failed != 0) $fatal(1, "%0d checks failed", failed);
    $finish;
  end

endmodule
