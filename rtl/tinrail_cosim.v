// tinrail controller, d_cosim wrapper

// vlnggen orders ports by width class and shifts an int by the bit index, so the
// inputs travel as one 5-bit word and the outputs as five 27-bit words.
module tinrail_cosim (
  input  logic [4:0]  din,     // {burst_en, lo, hi, rst_n, clk}
  output logic [26:0] dout0,   // {lock, seg_n[5:0], sw[127:108]}
  output logic [26:0] dout1,   // sw[107:81]
  output logic [26:0] dout2,   // sw[80:54]
  output logic [26:0] dout3,   // sw[53:27]
  output logic [26:0] dout4    // sw[26:0]
);

  logic [127:0] sw;
  logic         lock;
  logic [5:0]   seg_n;

  tinrail_ctrl u_ctrl (
    .clk      (din[0]),
    .rst_n    (din[1]),
    .hi       (din[2]),
    .lo       (din[3]),
    .burst_en (din[4]),
    .sw       (sw),
    .lock     (lock),
    .seg_n    (seg_n)
  );

  assign {dout0, dout1, dout2, dout3, dout4} = {lock, seg_n, sw};

endmodule
