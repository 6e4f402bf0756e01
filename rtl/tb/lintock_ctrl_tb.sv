`timescale 1ns / 1fs

module lintock_ctrl_tb;

  localparam int Periods = 20;
  localparam real Settle = 0.01;

  logic en;
  logic scripted = 1'b0;
  logic scripted_dec = 1'b0;
  wire  clk, model_dec, rstb, hold, cmp, up, dn, lock;
  wire  dec = scripted ? scripted_dec : model_dec;

  lintock_analog analog (.en, .rstb, .hold, .cmp, .up, .dn, .clk, .dec(model_dec));
  lintock_ctrl dut (.clk, .en, .dec, .rstb, .hold, .cmp, .up, .dn, .lock);

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("failure at %.3f ns: %s", $realtime, message);
  endtask

  // expected behaviour
  // the period and lock state that the interval table and the lock rules give, advanced on every
  // rising CLK edge and cleared by EN low
  int      edges;
  int      period;
  bit      compared;
  logic    decision;
  logic    last_decision;
  bit      have_last;
  int      alternations;
  int      equal_run;
  logic    expected_lock;
  int      disables = 0;
  realtime last_rise = -1.0;
  realtime previous_rise = -1.0;
  realtime last_disable = -1.0;

  task automatic clear_expected();
    edges = 0;
    period = 18;
    compared = 1'b0;
    have_last = 1'b0;
    alternations = 0;
    equal_run = 0;
    expected_lock = 1'b0;
  endtask

  function automatic logic [5:0] expected_outputs();
    logic pump;
    pump = period == 19 && compared;
    return {period < 18, period >= 16, period == 17, pump && decision, pump && !decision, expected_lock};
  endfunction

  task automatic check_outputs(input logic [5:0] expected, input string when);
    logic [5:0] seen;
    seen = {rstb, hold, cmp, up, dn, lock};
    if (seen !== expected) fail($sformatf("%s: rstb hold cmp up dn lock are %b, expected %b", when, seen, expected));
  endtask

  // the first two edges after EN rises pass the release through its flops; the third starts the pump
  // period, with no pulse, and the fourth the first ramp
  always @(posedge clk) begin : advance
    int disable_count;
    disable_count = disables;
    previous_rise = last_rise;
    last_rise = $realtime;
    if (!en) fail("CLK moved while EN is low");
    edges++;
    if (edges > 2) begin
      period = (period + 1) % Periods;
      if (period == 17) compared = 1'b1;
      if (period == 19 && compared) begin
        decision = dec;
        if (have_last && decision != last_decision) begin
          alternations++;
          equal_run = 1;
        end else begin
          alternations = 0;
          equal_run++;
        end
        last_decision = decision;
        have_last = 1'b1;
        if (alternations >= 8) expected_lock = 1'b1;
        if (equal_run >= 6) expected_lock = 1'b0;
      end
    end
    #Settle;
    if (disable_count == disables) check_outputs(expected_outputs(), $sformatf("period %0d", period));
  end

  // EN low clears every output at once, and CLK stays still
  always @(negedge en) begin
    last_disable = $realtime;
    disables++;
    clear_expected();
    #0.001;
    check_outputs(6'b010000, "EN low");
  end

  // outputs move only on a rising CLK edge, or when EN falls
  always @(rstb or hold or cmp or up or dn or lock) begin
    if ($realtime > 1.0 && $realtime != last_rise && $realtime != last_disable)
      fail("an output changed away from a rising CLK edge");
  end

  // pump pulses: one period wide, none before the first compare, then one per decision
  int      pulses = 0;
  bit      first_compare = 1'b1;
  realtime pulse_start;

  always @(posedge up or posedge dn) begin
    pulses++;
    pulse_start = $realtime;
  end

  always @(negedge up or negedge dn) begin
    if (en && pulse_start != previous_rise) fail("a pump pulse is not one CLK period wide");
  end

  always @(posedge cmp) begin
    if (first_compare && pulses != 0) fail($sformatf("%0d pump pulses before the first compare", pulses));
    if (!first_compare && pulses != 1) fail($sformatf("%0d pump pulses between two compares", pulses));
    first_compare = 1'b0;
    pulses = 0;
  end

  always @(negedge en) begin
    first_compare = 1'b1;
    pulses = 0;
  end

  // scenario steps
  task automatic intervals(input int count);
    repeat (count) @(posedge rstb);
  endtask

  task automatic enter_period(input int target);
    do begin
      @(posedge clk);
      #Settle;
    end while (period != target);
  endtask

  task automatic disable_for(input realtime low);
    en = 1'b0;
    #low;
    en = 1'b1;
  endtask

  // one scripted decision at the compare, and the LOCK level expected once the pump period starts
  task automatic decide(input logic value, input logic lock_after, input string step);
    @(posedge cmp) scripted_dec = value;
    enter_period(19);
    if (lock !== lock_after) fail($sformatf("%s: LOCK is %b after decision %b, expected %b", step, lock, value, lock_after));
  endtask

  task automatic decide_all(input string values, input string locks, input string step);
    for (int index = 0; index < values.len(); index++)
      decide(values[index] == "1", locks[index] == "1", $sformatf("%s, decision %0d", step, index + 1));
  endtask

  real curve_vctrl[6] = '{0.0, 0.05, 0.15, 0.364, 0.6, 0.8};
  real curve_frequency[6] = '{55.8e6, 56.5e6, 68e6, 100e6, 135e6, 160e6};

  initial begin
    int count;

    // a loop near the typical code at tt; the checks below do not depend on these figures
    analog.interval = 160.1e-9;
    analog.points = 6;
    foreach (curve_vctrl[index]) begin
      analog.curve_vctrl[index] = curve_vctrl[index];
      analog.curve_frequency[index] = curve_frequency[index];
    end
    analog.up_rate = 5.0e4;
    analog.up_offset = 0.0;
    analog.down_rate = 5.0e4;
    analog.down_offset = 0.0;
    analog.vctrl_max = 1.8;
    analog.noise = 0.05e-9;
    analog.seed = 1;

    // power-up with EN low and CLK still
    clear_expected();
    #1 en = 1'b0;
    #100 check_outputs(6'b010000, "EN low from power-up");

    // the loop from a discharged pump capacitor to lock
    en = 1'b1;
    count = 0;
    while (lock !== 1'b1 && count < 3000) begin
      intervals(1);
      count++;
    end
    if (lock !== 1'b1) fail("the loop did not lock from a discharged pump capacitor in 3000 intervals");
    else $display("the loop locked from a discharged pump capacitor in %0d intervals", count);
    intervals(100);

    // disables in lock: mid-ramp, in the compare period and in the pump period, each for 100 ns
    enter_period(9);
    #2 disable_for(100);
    intervals(40);
    enter_period(17);
    #1 disable_for(100);
    intervals(20);
    enter_period(19);
    if (up !== 1'b1 && dn !== 1'b1) fail("no pump pulse to cut in the pump period");
    #1 disable_for(100);

    // EN low again after one edge of the release
    @(posedge clk);
    #1 disable_for(50);
    intervals(5);

    // scripted decisions, starting fresh: DEC high before the first compare must not pump, and the last
    // decision before a disable must not count towards the lock
    scripted_dec = 1'b1;
    scripted = 1'b1;
    decide_all("0101", "0000", "before the disable");
    #1 disable_for(100);
    decide_all("01010101", "00000000", "seven alternations after a fresh enable");
    decide_all("1", "0", "an equal decision after seven alternations");
    decide_all("0101010", "0000000", "seven alternations again");
    decide_all("1", "1", "the eighth alternation");
    decide_all("1111", "1111", "five equal decisions");
    decide_all("0", "1", "an alternation after five equal");
    decide_all("00000", "11110", "six equal decisions");
    decide_all("00", "00", "equal decisions after LOCK fell");
    decide_all("10101010", "00000001", "eight alternations after LOCK fell");
    decide_all("0", "1", "one equal decision in lock");
    decide_all("10101", "11111", "alternations in lock");

    // a disable in lock in the pump period, with the pump pulse high
    enter_period(18);
    @(posedge clk);
    #1 if (lock !== 1'b1 || (up !== 1'b1 && dn !== 1'b1)) fail("no pump pulse in lock to cut");
    disable_for(100);
    decide_all("10101010", "00000000", "seven alternations after a disable in lock");
    decide_all("1", "1", "the eighth alternation after a disable in lock");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
