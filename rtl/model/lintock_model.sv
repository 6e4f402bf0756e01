`timescale 1ns / 1fs

module lintock_model;

  localparam real EdgeTime = 50e-12;
  localparam real Vdd = 1.8;

  logic en;
  logic range = 1'b0;
  wire  clk, dec, rstb, hold, cmp, up, dn, lock;

  lintock_analog analog (.en, .rstb, .hold, .cmp, .up, .dn, .clk, .dec);
  lintock_ctrl ctrl (.clk, .en, .range, .dec, .rstb, .hold, .cmp, .up, .dn, .lock);

  // run settings from the parameter file
  int  periods;
  int  intervals;
  int  after_lock = 0;
  real enable;
  int  wave_first = 0;
  int  wave_count = 0;

  string parameter_path;
  string record_path;
  string wave_path;

  // parameter file
  // one parameter a line as "name value", one "curve VCTRL F" line for each point of the ring's curve,
  // and one "ring TIME RMS" line for each term of the ring's own frequency noise
  string given[$];
  string required[12] = '{"range", "interval", "curve", "up_rate", "up_offset", "down_rate", "down_offset",
                          "vctrl_max", "noise", "seed", "intervals", "enable"};

  function automatic bit has(input string key);
    foreach (given[index]) if (given[index] == key) return 1'b1;
    return 1'b0;
  endfunction

  task automatic read_parameters(input string path);
    int    handle;
    int    fields;
    int    line_number;
    string line;
    string key;
    real   first;
    real   second;

    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "no parameter file %s", path);
    analog.points = 0;
    line_number = 0;
    while ($fgets(line, handle)) begin
      line_number++;
      fields = $sscanf(line, "%s %f %f", key, first, second);
      if (fields <= 0) continue;
      if (fields != (key == "curve" || key == "ring" ? 3 : 2)) $fatal(1, "%s line %0d: cannot read '%s'", path, line_number, line);
      if (key != "curve" && key != "ring" && has(key)) $fatal(1, "%s line %0d: %s given twice", path, line_number, key);
      given.push_back(key);
      if (key == "range") begin
        if (first != 0.0 && first != 1.0) $fatal(1, "%s line %0d: range must be 0 or 1", path, line_number);
        range = first == 1.0;
      end else if (key == "interval") analog.interval = first;
      else if (key == "up_rate") analog.up_rate = first;
      else if (key == "up_offset") analog.up_offset = first;
      else if (key == "down_rate") analog.down_rate = first;
      else if (key == "down_offset") analog.down_offset = first;
      else if (key == "vctrl_max") analog.vctrl_max = first;
      else if (key == "noise") analog.noise = first;
      else if (key == "seed") analog.seed = $rtoi(first);
      else if (key == "intervals") intervals = $rtoi(first);
      else if (key == "after_lock") after_lock = $rtoi(first);
      else if (key == "enable") enable = first;
      else if (key == "wave_first") wave_first = $rtoi(first);
      else if (key == "wave_count") wave_count = $rtoi(first);
      else if (key == "curve") begin
        if (analog.points == analog.MaxPoints) $fatal(1, "%s: more than %0d curve points", path, analog.MaxPoints);
        analog.curve_vctrl[analog.points] = first;
        analog.curve_frequency[analog.points] = second;
        analog.points++;
      end else if (key == "ring") begin
        if (analog.poles == analog.MaxPoles) $fatal(1, "%s: more than %0d ring noise terms", path, analog.MaxPoles);
        if (first <= 0.0 || second < 0.0) $fatal(1, "%s line %0d: a ring noise term needs a positive time and an rms not below 0", path, line_number);
        analog.wander_time[analog.poles] = first;
        analog.wander_sigma[analog.poles] = second;
        analog.poles++;
      end else $fatal(1, "%s line %0d: unknown parameter %s", path, line_number, key);
    end
    $fclose(handle);

    foreach (required[index]) if (!has(required[index])) $fatal(1, "%s: no %s", path, required[index]);
    check_parameters(path);
  endtask

  task automatic check_parameters(input string path);
    if (analog.points < 2) $fatal(1, "%s: the curve needs two points at least", path);
    if (analog.curve_vctrl[0] != 0.0) $fatal(1, "%s: the curve must start at VCTRL = 0, the floor", path);
    for (int index = 0; index < analog.points; index++) begin
      if (analog.curve_frequency[index] <= 0.0) $fatal(1, "%s: curve frequencies must be positive", path);
      if (index > 0 && analog.curve_vctrl[index] <= analog.curve_vctrl[index-1])
        $fatal(1, "%s: curve VCTRL must rise from point to point", path);
    end
    if (analog.interval <= 0.0 || analog.vctrl_max <= 0.0 || analog.noise < 0.0 || enable < 0.0)
      $fatal(1, "%s: interval and vctrl_max must be positive, noise and enable not negative", path);
    // an offset is the charge of a pulse's two edges, which may oppose the pulse
    if (analog.up_rate <= 0.0 || analog.down_rate <= 0.0)
      $fatal(1, "%s: pump rates are magnitudes and must be positive", path);
    if (intervals < 1 || after_lock < 0 || wave_first < 0 || wave_count < 0)
      $fatal(1, "%s: interval counts must not be negative, and at least one interval must run", path);
  endtask

  // record and waveform
  int  record;
  int  wave = 0;
  bit  wave_done = 1'b0;
  bit  started = 1'b0;
  real start;
  real start_vctrl;
  int  written = 0;
  int  since_lock = 0;
  real lock_time = -1.0;

  always @(posedge lock) if (lock_time < 0.0) lock_time = analog.now();

  task automatic finish_run();
    $fdisplay(record, "end %0d", written);
    $fclose(record);
    if (wave != 0) $fclose(wave);
    if (wave_count > 0 && wave_path != "" && !wave_done)
      $fatal(1, "the run ended after %0d intervals, before the waveform window closed", written);
    $finish;
  endtask

  // one line per interval, written when the next one starts
  always @(posedge rstb) begin
    if (started) begin
      $fdisplay(record, "%.12e %.10e %.9f %0d %0d", start, periods / (analog.now() - start), start_vctrl, dec, lock);
      written++;
      if (lock_time >= 0.0 && start > lock_time) since_lock++;
    end
    start = analog.now();
    start_vctrl = analog.vctrl();
    started = 1'b1;

    if (wave_path != "" && wave_count > 0) begin
      if (written == wave_first + wave_count) begin
        $fclose(wave);
        wave = 0;
        wave_done = 1'b1;
      end else if (written == wave_first) begin
        wave = $fopen(wave_path, "w");
        if (wave == 0) $fatal(1, "cannot write %s", wave_path);
        $fdisplay(wave, "time v(clk)");
        $fdisplay(wave, "%.12e %.3f", start, clk ? Vdd : 0.0);
      end
    end

    if (written == intervals || (after_lock > 0 && since_lock == after_lock)) finish_run();
  end

  // each edge of CLK as a 50 ps ramp, as in a transient waveform
  always @(clk) begin
    if (wave != 0) begin
      $fdisplay(wave, "%.12e %.3f", analog.now(), clk ? 0.0 : Vdd);
      $fdisplay(wave, "%.12e %.3f", analog.now() + EdgeTime, clk ? Vdd : 0.0);
    end
  end

  initial begin
    en = 1'b0;
    if (!$value$plusargs("parameters=%s", parameter_path)) $fatal(1, "no +parameters=FILE");
    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "no +record=FILE");
    if (!$value$plusargs("wave=%s", wave_path)) wave_path = "";
    read_parameters(parameter_path);
    periods = range ? 8 : 20;

    record = $fopen(record_path, "w");
    if (record == 0) $fatal(1, "cannot write %s", record_path);
    $fdisplay(record, "enable %.12e", enable);
    $fdisplay(record, "start f vctrl dec lock");

    #(enable * 1e9) en = 1'b1;
  end

endmodule
