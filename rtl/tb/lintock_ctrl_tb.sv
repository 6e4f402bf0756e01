`timescale 1ns / 1fs

module lintock_ctrl_tb;

  localparam real Settle = 0.01;

  logic en;
  logic range = 1'b0;
  logic scripted = 1'b0;
  logic scripted_dec = 1'b0;
  wire  clk, model_dec, rstb, hold, cmp, up, dn, lock;
  wire  dec = scripted ? scripted_dec : model_dec;

  lintock_analog analog (.en, .rstb, .hold, .cmp, .up, .dn, .clk, .dec(model_dec));
  lintock_ctrl dut (.clk, .en, .range, .dec, .rstb, .hold, .cmp, .up, .dn, .lock);

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("failure at %.3f ns: %s", $realtime, message);
  endtask

  function automatic int last_of(input logic slow);
    return slow ? 7 : 19;
  endfunction

  // expected behaviour
  // the period, range and lock state that the interval tables and the lock rules give, advanced on
  // every rising CLK edge and cleared by EN low. RANGE passes two flops, and the edge after the second
  // one changes restarts the interval in the reset phase of the new range.
  int      edges;
  int      period;
  logic    range_first;
  logic    range_second;
  logic    interval_range;
  bit      compared;
  bit      pumping;
  bit      half_pulse;
  logic    decision;
  logic    last_decision;
  bit      have_last;
  int      alternations;
  int      equal_run;
  logic    expected_lock;
  int      disables = 0;
  int      restarts[2] = '{0, 0};
  int      pulses = 0;
  bit      first_compare = 1'b1;
  realtime last_rise = -1.0;
  realtime previous_rise = -1.0;
  realtime last_fall = -1.0;
  realtime last_disable = -1.0;

  task automatic clear_history();
    compared = 1'b0;
    have_last = 1'b0;
    alternations = 0;
    equal_run = 0;
    expected_lock = 1'b0;
  endtask

  task automatic clear_expected();
    edges = 0;
    period = 18;
    range_first = 1'b0;
    range_second = 1'b0;
    interval_range = 1'b0;
    pumping = 1'b0;
    clear_history();
  endtask

  // the outputs just after a rising edge, and after the falling edge, which ends a pulse in lock
  function automatic logic [5:0] expected_outputs(input bit falling);
    int  last;
    logic pulse;
    last = last_of(interval_range);
    pulse = pumping && !(falling && half_pulse);
    return {period < last - 1, period >= last - 3, period == last - 2, pulse && decision, pulse && !decision,
            expected_lock};
  endfunction

  task automatic check_outputs(input logic [5:0] expected, input string when);
    logic [5:0] seen;
    seen = {rstb, hold, cmp, up, dn, lock};
    if (seen !== expected) fail($sformatf("%s: rstb hold cmp up dn lock are %b, expected %b", when, seen, expected));
  endtask

  // the first two edges after EN rises pass the release through its flops; the third starts the pump
  // period, with no pulse, and the fourth the first ramp. With RANGE high at the enable the third edge
  // is a restart instead, since EN low clears the range to 100 MHz.
  always @(posedge clk) begin : advance
    int disable_count;
    disable_count = disables;
    previous_rise = last_rise;
    last_rise = $realtime;
    if (!en) fail("CLK moved while EN is low");
    edges++;
    pumping = 1'b0;
    if (edges > 2 && range_second != interval_range) begin
      restarts[range_second]++;
      first_compare = 1'b1;
      pulses = 0;
      interval_range = range_second;
      period = last_of(interval_range) - 1;
      clear_history();
    end else if (edges > 2) begin
      period = (period + 1) % (last_of(interval_range) + 1);
      if (period == last_of(interval_range) - 2) compared = 1'b1;
      if (period == last_of(interval_range) && compared) begin
        compared = 1'b0;
        pumping = 1'b1;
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
        if (equal_run >= 10) expected_lock = 1'b0;
        half_pulse = expected_lock;
      end
    end
    range_second = range_first;
    range_first = range;
    #Settle;
    if (disable_count == disables) check_outputs(expected_outputs(0), $sformatf("period %0d", period));
  end

  always @(negedge clk) begin : falling
    int disable_count;
    disable_count = disables;
    last_fall = $realtime;
    #Settle;
    if (en && disable_count == disables)
      check_outputs(expected_outputs(1), $sformatf("period %0d, falling edge", period));
  end

  // EN low clears every output at once, and CLK stays still
  always @(negedge en) begin
    last_disable = $realtime;
    disables++;
    clear_expected();
    #0.001;
    check_outputs(6'b010000, "EN low");
  end

  // outputs move only on a rising CLK edge or when EN falls, except that a pulse in lock ends on the
  // falling edge
  always @(rstb or hold or cmp or lock) begin
    if ($realtime > 1.0 && $realtime != last_rise && $realtime != last_disable)
      fail("an output changed away from a rising CLK edge");
  end

  always @(posedge up or posedge dn) begin
    if ($realtime != last_rise) fail("a pump pulse rose away from a rising CLK edge");
  end

  // pump pulses: half a period in lock and one period out of it, none before the first compare, then
  // one per decision
  realtime pulse_start;
  int      half_pulses[2] = '{0, 0};
  int      whole_pulses[2] = '{0, 0};

  always @(posedge up or posedge dn) begin
    pulses++;
    pulse_start = $realtime;
  end

  always @(negedge up or negedge dn) begin
    if (en) begin
      if (half_pulse) begin
        if ($realtime != last_fall || pulse_start != last_rise) fail("a pump pulse in lock is not half a CLK period wide");
        else half_pulses[interval_range]++;
      end else begin
        if ($realtime != last_rise || pulse_start != previous_rise) fail("a pump pulse out of lock is not one CLK period wide");
        else whole_pulses[interval_range]++;
      end
    end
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

  task automatic await_lock(input int limit, input string step);
    int count;
    count = 0;
    while (lock !== 1'b1 && count < limit) begin
      intervals(1);
      count++;
    end
    if (lock !== 1'b1) fail($sformatf("%s: no LOCK within %0d intervals", step, limit));
    else $display("%s: locked in %0d intervals", step, count);
  endtask

  // one scripted decision at the compare, and the LOCK level expected once the pump period starts
  task automatic decide(input logic value, input logic lock_after, input string step);
    @(posedge cmp) scripted_dec = value;
    enter_period(last_of(interval_range));
    if (lock !== lock_after) fail($sformatf("%s: LOCK is %b after decision %b, expected %b", step, lock, value, lock_after));
  endtask

  task automatic decide_all(input string values, input string locks, input string step);
    for (int index = 0; index < values.len(); index++)
      decide(values[index] == "1", locks[index] == "1", $sformatf("%s, decision %0d", step, index + 1));
  endtask

  // the ring's curve and the pump's currents in each range; the analog blocks take RANGE directly
  real curve_vctrl[6] = '{0.0, 0.05, 0.15, 0.364, 0.6, 0.8};
  real curve_frequency[6] = '{55.8e6, 56.5e6, 68e6, 100e6, 135e6, 160e6};
  real pump_rate = 5.0e4;

  task automatic set_range(input logic value);
    range = value;
    foreach (curve_frequency[index]) analog.curve_frequency[index] = value ? curve_frequency[index] / 4 : curve_frequency[index];
    analog.up_rate = value ? pump_rate / 4 : pump_rate;
    analog.down_rate = analog.up_rate;
  endtask

  // RANGE changes in period target - 3 of the running range, so that the restart takes the edge into
  // the target period
  task automatic change_range(input int target, input string phase);
    int    last;
    logic  to;
    string step;
    last = last_of(interval_range);
    to = !range;
    step = $sformatf("%0d MHz range, restart at %s", to ? 25 : 100, phase);
    enter_period((target + last + 1 - 3) % (last + 1));
    #(to ? 2.0 : 5.0) set_range(to);
    @(posedge clk);
    @(posedge clk);
    @(posedge clk);
    #Settle;
    if (period != last_of(to) - 1 || interval_range != to || lock !== 1'b0)
      fail($sformatf("%s: the interval did not restart in the reset phase with LOCK low", step));
    // noise breaks runs of alternations now and then, so the limit is loose
    await_lock(200, step);
    intervals(10);
  endtask

  // a scripted decision of either level whose pump period the restart takes: no pulse may follow
  task automatic restart_at_pump(input logic value);
    logic  to;
    string step;
    to = !range;
    step = $sformatf("restart at the pump edge into the %0d MHz range, decision %b", to ? 25 : 100, value);
    enter_period(last_of(interval_range) - 3);
    #1 set_range(to);
    scripted_dec = value;
    @(posedge cmp);
    enter_period(last_of(to) - 1);
    if (interval_range != to || lock !== 1'b0) fail($sformatf("%s: no restart with LOCK low", step));
  endtask

  initial begin
    // a loop near the typical code at tt; the checks below do not depend on these figures
    analog.interval = 160.1e-9;
    analog.points = 6;
    foreach (curve_vctrl[index]) analog.curve_vctrl[index] = curve_vctrl[index];
    set_range(1'b0);
    analog.up_offset = 0.0;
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
    await_lock(3000, "from a discharged pump capacitor");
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
    await_lock(3000, "after the disables");
    intervals(20);

    // RANGE changes in lock, both ways, with the restart in the ramp, at hold, compare, reset and pump,
    // and at the first ramp period
    change_range(5, "the ramp");
    change_range(2, "the ramp");
    change_range(16, "hold");
    change_range(5, "compare");
    change_range(17, "compare");
    change_range(6, "reset");
    change_range(18, "reset");
    change_range(7, "pump");
    change_range(19, "pump");
    change_range(0, "the first ramp period");
    change_range(0, "the first ramp period");

    // disables in lock in the 25 MHz range, mid-ramp and in the pump period
    enter_period(2);
    #3 disable_for(100);
    await_lock(3000, "after a disable in the 25 MHz range");
    intervals(20);
    enter_period(7);
    if (up !== 1'b1 && dn !== 1'b1) fail("no pump pulse to cut in the 25 MHz pump period");
    #1 disable_for(100);
    await_lock(3000, "after a disable in the pump period, 25 MHz range");
    intervals(20);
    change_range(4, "hold");

    // RANGE high for one rising edge only: it restarts twice and the loop stays in the 100 MHz range
    enter_period(8);
    #3 set_range(1'b1);
    @(posedge clk);
    #1 set_range(1'b0);
    repeat (3) @(posedge clk);
    #Settle;
    if (period != 18 || interval_range != 1'b0 || lock !== 1'b0)
      fail("a RANGE pulse of one edge did not restart the interval twice, back in the 100 MHz range");
    await_lock(200, "after a RANGE pulse of one edge");

    // RANGE changed while EN is low, then the enable starts in the 25 MHz range
    en = 1'b0;
    #50 set_range(1'b1);
    #50 en = 1'b1;
    await_lock(3000, "from an enable with RANGE high");
    intervals(10);

    // scripted decisions in the 25 MHz range, from a fresh enable
    scripted_dec = 1'b1;
    scripted = 1'b1;
    #1 disable_for(100);
    decide_all("01010101", "00000000", "25 MHz range, seven alternations after a fresh enable");
    decide_all("0", "1", "25 MHz range, the eighth alternation");
    decide_all("000000000", "111111110", "25 MHz range, ten equal decisions");

    // a change of range in the middle of a run of alternations forgets the run
    decide_all("10101010", "00000001", "25 MHz range, eight alternations");
    decide_all("10101", "11111", "25 MHz range, alternations in lock");
    restart_at_pump(1'b1);
    restart_at_pump(1'b0);
    restart_at_pump(1'b0);
    restart_at_pump(1'b1);
    decide_all("01010101", "00000000", "25 MHz range, seven alternations after the restarts");
    decide_all("0", "1", "25 MHz range, the eighth alternation after the restarts");
    enter_period(2);
    #1 set_range(1'b0);
    decide_all("01010101", "00000000", "seven alternations after the change to 100 MHz");
    decide_all("0", "1", "the eighth alternation after the change to 100 MHz");

    // scripted decisions in the 100 MHz range: DEC high before the first compare must not pump, and the
    // last decision before a disable must not count towards the lock
    #1 disable_for(100);
    decide_all("0101", "0000", "before the disable");
    #1 disable_for(100);
    decide_all("01010101", "00000000", "seven alternations after a fresh enable");
    decide_all("1", "0", "an equal decision after seven alternations");
    decide_all("0101010", "0000000", "seven alternations again");
    decide_all("1", "1", "the eighth alternation");
    decide_all("11111111", "11111111", "nine equal decisions");
    decide_all("0", "1", "an alternation after nine equal");
    decide_all("000000000", "111111110", "ten equal decisions");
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

    // every kind of pulse and both directions of change were seen
    foreach (half_pulses[index]) begin
      if (half_pulses[index] == 0) fail($sformatf("no half pulse in lock in range %0d", index));
      if (whole_pulses[index] == 0) fail($sformatf("no whole pulse out of lock in range %0d", index));
      if (restarts[index] < 6) fail($sformatf("%0d restarts into range %0d, fewer than the scenario makes", restarts[index], index));
    end
    $display("pulses in lock %0d and %0d, out of lock %0d and %0d, restarts %0d and %0d (100 MHz and 25 MHz)",
             half_pulses[0], half_pulses[1], whole_pulses[0], whole_pulses[1], restarts[0], restarts[1]);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
