module lintock_bench_cosim (
    input  [5:0] din,
    output [7:0] dout
);

  // the logic with the benches' sequencer on its RANGE input, as one d_cosim model, because ngspice
  // crashes with two d_cosim instances in one run. The deck reads [clk en dec plan2 plan1 plan0] and
  // [rstb hold cmp up dn lock range done].
  wire rstb, hold, cmp, up, dn, lock, range, done;

  lintock_ctrl ctrl (
      .clk  (din[5]),
      .en   (din[4]),
      .range(range),
      .dec  (din[3]),
      .rstb (rstb),
      .hold (hold),
      .cmp  (cmp),
      .up   (up),
      .dn   (dn),
      .lock (lock)
  );

  lintock_sequencer sequencer (
      .din ({rstb, lock, din[2:0]}),
      .dout({range, done})
  );

  assign dout = {rstb, hold, cmp, up, dn, lock, range, done};

endmodule
