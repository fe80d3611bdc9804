// tinrail model at the ripple condition (benches/ripple.sp, ripple_input.sp), or a variant
// of it set by plusargs:
//   +vin=1.1 +ripple_pp=0.05 +ripple_hz=1e6 +iload=2e-3 +burst=1 +tstop_us=6.5
//   +waves=FILE   waveforms in ngspice's wrdata layout, read by benches/measure.py
//   +count_from_us=3.5   switch toggles are counted from here to the end
// It prints "name = value" lines: toggles, toggle_periods, toggles_per_period.
`timescale 1ns/1ps

module model_tb;

  real vin_dc = 1.1, ripple_pp = 0.05, ripple_hz = 1.0e6, iload = 2.0e-3;
  real tstop_us = 6.5, count_from_us = 3.5, vdig = 1.2;
  int  burst = 1;
  string waves = "";

  real  vin, i_load, vout;
  logic clk = 1'b0, burst_en, lock;

  tinrail_model xdut (
    .VIN      (vin),
    .ILOAD    (i_load),
    .CLK      (clk),
    .BURST_EN (burst_en),
    .VOUT     (vout),
    .LOCK     (lock)
  );

  // CLK as on the board: rises at 5 ns, falls at 10 ns, 100 MHz
  initial begin
    #5;
    forever begin
      clk = 1'b1;
      #5;
      clk = 1'b0;
      #5;
    end
  end

  // Buck output: a triangle from its minimum at 0 (ripple_input.sp), and the load from
  // 60 ns in 100 ns, scaled down below VOUT 0.7 V as in the deck's BLOAD
  function automatic real triangle(input real t);
    real x;
    x = t * ripple_hz;
    x = x - $floor(x);
    return (x < 0.5) ? (4.0 * x - 1.0) : (3.0 - 4.0 * x);
  endfunction

  always #0.25 begin
    real t, ramp, scale;
    t = $realtime * 1e-9;
    vin = vin_dc + 0.5 * ripple_pp * triangle(t);
    ramp = (t - 60e-9) / 100e-9;
    ramp = (ramp < 0.0) ? 0.0 : (ramp > 1.0) ? 1.0 : ramp;
    scale = (vout > 0.0 ? vout : 0.0) / 0.7;
    scale = (scale > 1.0) ? 1.0 : scale;
    i_load = iload * ramp * scale;
  end

  // Switch toggles at each rising edge, from count_from_us to the end
  logic [127:0] sw_last = '0;
  int toggles = 0;
  always @(posedge clk) begin
    if ($realtime >= count_from_us * 1000.0) toggles += $countones(xdut.sw ^ sw_last);
    sw_last = xdut.sw;
  end

  // Waveforms every 0.5 ns: time v(vout) v(lock) v(vdig) v(xdut.n0..n5), the segment's
  // size as six bits at VDIG levels, as the ripple deck writes them
  int fd = 0;
  always #0.5 if (fd != 0) begin
    $fwrite(fd, "%.9e %.9e %.9e %.9e", $realtime * 1e-9, vout, lock ? vdig : 0.0, vdig);
    for (int i = 0; i < 6; i++) $fwrite(fd, " %.9e", xdut.seg_n[i] ? vdig : 0.0);
    $fwrite(fd, "\n");
  end

  initial begin
    if (!$value$plusargs("vin=%f", vin_dc)) vin_dc = 1.1;
    if (!$value$plusargs("ripple_pp=%f", ripple_pp)) ripple_pp = 0.05;
    if (!$value$plusargs("ripple_hz=%f", ripple_hz)) ripple_hz = 1.0e6;
    if (!$value$plusargs("iload=%f", iload)) iload = 2.0e-3;
    if (!$value$plusargs("burst=%d", burst)) burst = 1;
    if (!$value$plusargs("tstop_us=%f", tstop_us)) tstop_us = 6.5;
    if (!$value$plusargs("count_from_us=%f", count_from_us)) count_from_us = 3.5;
    if ($value$plusargs("waves=%s", waves)) begin
      fd = $fopen(waves, "w");
      if (fd == 0) $fatal(1, "cannot write %s", waves);
      $fwrite(fd, "time v(vout) v(lock) v(vdig) v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5)\n");
    end
    if (count_from_us >= tstop_us) $fatal(1, "toggles are counted from %0.2f us, after the end at %0.2f us", count_from_us, tstop_us);
    burst_en = (burst != 0);
    vin = vin_dc - 0.5 * ripple_pp;
    i_load = 0.0;
    #(tstop_us * 1000.0);
    if (fd != 0) $fclose(fd);
    $display("toggles = %0d", toggles);
    $display("toggle_periods = %0.6f", (tstop_us - count_from_us) * 1e-6 * ripple_hz);
    $display("toggles_per_period = %0.6f", toggles / ((tstop_us - count_from_us) * 1e-6 * ripple_hz));
    $display("model_done = 1");
    $finish;
  end

endmodule
