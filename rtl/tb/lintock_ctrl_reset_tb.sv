`timescale 1ns / 1ps

module lintock_ctrl_reset_tb;

  // the ring's top period at ff and -40 C
  localparam real HalfPeriod = 1.45;

  logic clk = 1'b0;
  logic en;
  logic range;
  logic dec = 1'b0;
  logic clock_running = 1'b0;
  wire  rstb, hold, cmp, up, dn, lock;
  int   unknown_outputs = 0;
  int   failures = 0;

  lintock_ctrl dut (.clk, .en, .range, .dec, .rstb, .hold, .cmp, .up, .dn, .lock);

  always #HalfPeriod if (clock_running) clk = !clk;

  // every output must be 0 or 1, and each must hold its expected level
  task automatic check(input string when, input logic [5:0] expected);
    logic [5:0] seen;
    seen = {rstb, hold, cmp, up, dn, lock};
    for (int index = 0; index < 6; index++) if (seen[index] !== 1'b0 && seen[index] !== 1'b1) unknown_outputs++;
    if (seen !== expected) begin
      failures++;
      $display("%s: outputs rstb hold cmp up dn lock = %b, expected %b", when, seen, expected);
    end
  endtask

  // alternate the decision at every rise of CMP, as in lock
  always @(posedge cmp) dec <= !dec;

  task automatic lock_and_disable(input logic selected);
    string name;
    name = selected ? "25 MHz range" : "100 MHz range";
    range = selected;

    // run to LOCK
    en = 1'b1;
    clock_running = 1'b1;
    wait (lock === 1'b1);
    #(3 * HalfPeriod + 0.3);

    // EN falls mid-interval with CLK stopped: everything clears at once
    clock_running = 1'b0;
    en = 1'b0;
    #1 check({name, ": EN low mid-interval, CLK still"}, 6'b010000);

    // the release waits two edges before anything moves
    #20 en = 1'b1;
    clock_running = 1'b1;
    @(posedge clk);
    @(posedge clk);
    #0.1 check({name, ": two edges after release"}, 6'b010000);
    clock_running = 1'b0;
    #HalfPeriod en = 1'b0;
    #1 check({name, ": EN low after the release, CLK still"}, 6'b010000);
  endtask

  initial begin
    // power-up: EN and RANGE are undriven, then held low, with CLK still
    #1 en = 1'b0;
    #20 check("EN low, CLK still", 6'b010000);

    lock_and_disable(1'b0);
    #20 lock_and_disable(1'b1);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_failures = %0d", failures);
    $finish;
  end

  initial begin
    #100000 $display("timed out waiting for LOCK");
    $display("unknown_outputs = %0d", unknown_outputs + 6);
    $finish;
  end

endmodule
