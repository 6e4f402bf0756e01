module lintock_ctrl_cosim (
    input  [2:0] din,
    output [5:0] dout
);

  // one vector each way, because vlnggen reorders scalar ports
  // d_cosim lists a vector from its top bit, so the deck reads [clk en dec] and [rstb hold cmp up dn lock]
  lintock_ctrl ctrl (
      .clk (din[2]),
      .en  (din[1]),
      .dec (din[0]),
      .rstb(dout[5]),
      .hold(dout[4]),
      .cmp (dout[3]),
      .up  (dout[2]),
      .dn  (dout[1]),
      .lock(dout[0])
  );

endmodule
