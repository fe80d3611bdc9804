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

  real vin, vc, vout, i_array;
  `define CTRL_CASES_STIMULUS
  `include "ctrl_cases.svh"
  `undef CTRL_CASES_STIMULUS
  int  n_fine, n_coarse;

  // Soft-start target: close to linear over t_ramp_ns from RST_N release, with an exponential tail
  bit  ramp_on = 1'b0;
  real t_ramp_ns = 1000.0;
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

  // Output node: the units into 4.7 nF with its ESR
  always #0.25 begin
    real i_net, v_source;
    source_and_load(v_source);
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

  // Hooks of tb/ctrl_cases.svh
  `define CTRL_DUT dut

  function automatic real vin_now();
    return vin;
  endfunction

  task automatic hold_thresholds();
    ramp_on = 1'b0;
  endtask

  task automatic preset_vout(input real v);
    vc = v;
    vout = v;
  endtask

  `include "ctrl_cases.svh"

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
    read_arguments("tests/cases/ctrl_known_misses.txt");
    if (corner == "ss")      v_wake = 0.55;
    else if (corner == "tt") v_wake = 0.45;
    else if (corner == "ff") v_wake = 0.40;
    else $fatal(1, "unknown corner %s", corner);
    read_plant({"tests/cases/plant/", corner, ".txt"});
    $display("corner %s: coarse unit %0.3f mA, fine unit %0.3f mA at VIN 1.1 V, VSD 0.3 V; 1 MHz ripple at 2 mA spans %0.2f fine units; comparators decide above %0.2f V",
             corner, unit_current(1'b0, 1.1, 0.3) * 1e3, unit_current(1'b1, 1.1, 0.3) * 1e3,
             needed(1.075, 2.0e-3) - needed(1.125, 2.0e-3), v_wake);

    run_cases();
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
