// tinrail real-number model: the macro on its board (benches/board.sp)
//
// Runs in Icarus Verilog 13 (iverilog -g2012): real ports, real arithmetic and the
// controller RTL itself (tinrail_ctrl). The parameters of the corner come from the block
// runs through the include file tinrail_params.svh, which model/model_bench.py writes
// (model/params/CORNER/tinrail_params.svh, found with -I).
//
// Figures beside the equations are hand estimates at tt, VIN 1.1 V, 2 mA, with the unit
// currents of the tt block runs (fine unit 71 uA, coarse 561 uA at VSD 0.3 V).
//
// Left out: VDIG (it sets only the controller's logic levels), VREF's own current, the
// comparators' VIN current (29 uA, 32 uV across the 1.1 ohm of the VIN path), unit
// leakage (pA), the gate buffers' charge, reverse conduction of a unit with VOUT above
// VIN, the POR (RST_N is released at T_POR) and the soft start of the thresholds (they
// sit at their final values from the start).
`timescale 1ns/1ps

module tinrail_model (
  input  real  VIN,       // buck output before the board's 0.1 ohm, V
  input  real  ILOAD,     // load at the package pin, A
  input  logic CLK,       // 100 MHz
  input  logic BURST_EN,
  output real  VOUT,      // package pin, V
  output logic LOCK
);

  `include "tinrail_params.svh"

  // Board (benches/board_head.sp, board_tail.sp)
  localparam real R_IN    = 1.1;      // 0.1 ohm source + 1 ohm strap to the macro's VIN
  localparam real R_STRAP = 1.0;      // macro's VOUT port to the package pin
  localparam real C_OUT   = 4.7e-9;   // package capacitor
  localparam real ESR     = 0.05;
  localparam real VREF    = 1.2;      // bandgap reference

  // Time step of the analog node, ns. Forward Euler on C_OUT is stable for DT below twice
  // the node's time constant C_OUT * (R_IN + R_STRAP + ESR + 1/g_array): with all 128
  // units on (7.3 ohm at slow) that is 4.7 nF * 9.5 ohm = 45 ns, 90 times DT; at 2 mA
  // (about 30 fine units on, g about 9 mS) it is 0.5 us. The strap's 1 pF capacitors
  // (1 ohm * 1 pF = 1 ps) are left out, so the port voltages are algebraic.
  localparam real DT = 0.5;

  // ---- Reset: the POR releases the controller at T_POR ----
  logic rst_n = 1'b0;
  initial #(T_POR) rst_n = 1'b1;

  // ---- Switch array ----
  // One unit's current against VIN and VSD (gate at 0 V, bulk at VIN), a triode law with
  // mobility reduction fitted to the unit's DC run at the corner:
  //   i = K * (VIN - VT - VSD/2) * VSD / (1 + THETA * (VIN - VT))
  // Expected at tt, VIN 1.1 V, VSD 0.3 V: fine 71 uA, coarse 561 uA (7.85 fine units).
  // One fine unit on steps the output capacitor's slope by 71 uA / 4.7 nF = 15 mV/us,
  // 0.15 mV a clock; 2 mA needs 28 fine units at VIN 1.1 V.
  function automatic real unit_current(input real k, input real v_in, input real v_sd);
    real vov, vds;
    vov = v_in - VT;
    if (v_sd <= 0.0 || vov <= 0.0) return 0.0;
    vds = (v_sd < vov) ? v_sd : vov;    // saturation above VSD = VIN - VT
    return k * (vov - 0.5 * vds) * vds / (1.0 + THETA * vov);
  endfunction

  // Gate buffers and switch: a unit conducts T_ON after its line rises and stops T_OFF
  // after it falls (array bench: SW at half swing to 90 % and to 10 % of the unit current)
  logic [127:0] sw, sw_on_edge, sw_off_edge, sw_conducting;
  always @(sw) sw_on_edge <= #(T_ON) sw;
  always @(sw) sw_off_edge <= #(T_OFF) sw;
  assign sw_conducting = (T_ON >= T_OFF) ? (sw_on_edge & sw_off_edge) : (sw_on_edge | sw_off_edge);

  int n_fine, n_coarse;
  always @(sw_conducting) begin
    n_fine   = $countones(sw_conducting[47:0]);
    n_coarse = $countones(sw_conducting[127:48]);
  end

  // ---- Output node ----
  // vc: charge on C_OUT; the array's current enters the macro's port (vout_core) and
  // crosses the 1 ohm strap to the pin, where the load and C_OUT with its ESR sit:
  //   C_OUT * dvc/dt = i_array - ILOAD
  //   VOUT      = vc + ESR * (i_array - ILOAD)
  //   vout_core = VOUT + R_STRAP * i_array
  //   vin_core  = VIN - R_IN * i_array
  // At 2 mA the sensed port sits 2 mV above the pin, so the pin's mean is about
  // (VREF_H + VREF_L)/2 - 2 mV = 0.798 V.
  // The VIN ripple (50 mV p-p, 1 MHz) moves 28 fine units' current by about 8 mA/V,
  // 0.4 mA p-p: uncorrected, a parabola of 50 pC / 4.7 nF = 10.6 mV p-p on VOUT.
  real vc = 0.8, i_array = 0.0, vin_core, vout_core = 0.8;
  initial VOUT = 0.8;

  always #(DT) begin
    real i_net, v_sd;
    // the port voltages hang on i_array through 2.1 ohm: two fixed-point passes
    // (loop gain 2.1 ohm * g_array, under 0.3 with every unit on)
    repeat (2) begin
      vin_core  = VIN - R_IN * i_array;
      vout_core = VOUT + R_STRAP * i_array;
      v_sd      = vin_core - vout_core;
      i_array   = n_fine * unit_current(K_FINE, vin_core, v_sd) + n_coarse * unit_current(K_COARSE, vin_core, v_sd);
      VOUT      = vc + ESR * (i_array - ILOAD);
    end
    i_net = i_array - ILOAD;
    vc    = vc + i_net * DT * 1e-9 / C_OUT;
    VOUT  = vc + ESR * i_net;
  end

  // ---- Window comparator ----
  // Both halves take VOUT on their + input and their threshold on the - input, so their
  // offset (cmp bench, upper half, no mismatch) moves both trip points the same way:
  //   HI = vout_core > VREF_H + OFFSET,  LO = vout_core < VREF_L + OFFSET
  // decided on CLK's falling edge and seen T_RES later (tt: 1.1 ns, before the
  // controller's capture edge 5 ns after the fall). The latches clear to "below".
  localparam real VREF_H = VREF * K_H;   // 0.803 V
  localparam real VREF_L = VREF * K_L;   // 0.797 V, a 6 mV window
  logic hi = 1'b0, lo = 1'b1;

  always @(negedge CLK) begin
    real sampled;
    sampled = vout_core;
    #(T_RES);
    if (!rst_n) begin
      hi = 1'b0;
      lo = 1'b1;
    end else begin
      hi = sampled > VREF_H + OFFSET;
      lo = sampled < VREF_L + OFFSET;
    end
  end

  // ---- Controller: the RTL itself ----
  logic [5:0] seg_n;

  tinrail_ctrl u_ctrl (
    .clk      (CLK),
    .rst_n    (rst_n),
    .hi       (hi),
    .lo       (lo),
    .burst_en (BURST_EN),
    .sw       (sw),
    .lock     (LOCK),
    .seg_n    (seg_n)
  );

endmodule
