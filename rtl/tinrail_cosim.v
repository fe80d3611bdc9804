// tinrail controller, d_cosim wrapper

// vlnggen orders ports by width class and shifts an int by the bit index, so the
// inputs travel as one 5-bit word and the outputs as five 26-bit words.
module tinrail_cosim (
  input  logic [4:0]  din,     // {burst_en, lo, hi, rst_n, clk}
  output logic [25:0] dout0,   // {lock, sw[127:103]}
  output logic [25:0] dout1,   // sw[102:77]
  output logic [25:0] dout2,   // sw[76:51]
  output logic [25:0] dout3,   // sw[50:25]
  output logic [25:0] dout4    // {sw[24:0], 1'b0}
);

  logic [127:0] sw;
  logic         lock;

  tinrail_ctrl u_ctrl (
    .clk      (din[0]),
    .rst_n    (din[1]),
    .hi       (din[2]),
    .lo       (din[3]),
    .burst_en (din[4]),
    .sw       (sw),
    .lock     (lock)
  );

  assign {dout0, dout1, dout2, dout3, dout4} = {lock, sw, 1'b0};

endmodule
