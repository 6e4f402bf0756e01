module lintock_ctrl_cosim (
    input  [3:0] din,
    output [5:0] dout
);

  // one vector each way, because vlnggen reorders scalar ports
  // d_cosim lists a vector from its top bit, so the deck reads [clk en range dec] and [rstb hold cmp up dn lock]
  lintock_ctrl ctrl (
      .clk  (din[3]),
      .en   (din[2]),
      .range(din[1]),
      .dec  (din[0]),
      .rstb (dout[5]),
      .hold (dout[4]),
      .cmp  (dout[3]),
      .up   (dout[2]),
      .dn   (dout[1]),
      .lock (dout[0])
  );

endmodule
