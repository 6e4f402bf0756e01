`timescale 1ns / 1fs

module lintock_analog (
    input  logic en,
    input  logic rstb,
    input  logic hold,
    input  logic cmp,
    input  logic up,
    input  logic dn,
    output logic clk,
    output logic dec
);

  localparam int MaxPoints = 32;
  localparam int MaxPoles = 16;
  localparam real Pi = 3.141592653589793;

  // block figures in SI units, set by the parent before EN first rises
  real interval;
  real curve_vctrl[MaxPoints];
  real curve_frequency[MaxPoints];
  int  points;
  real up_rate;
  real up_offset;
  real down_rate;
  real down_offset;
  real vctrl_max;
  real noise;
  int  seed;
  real wander_time[MaxPoles];
  real wander_sigma[MaxPoles];
  int  poles = 0;

  function automatic real now();
    return $realtime * 1e-9;
  endfunction

  // charge pump
  // VCTRL is linear in time between edges of UP, DN and EN: vctrl_start at time_start, then slope
  real vctrl_start = 0.0;
  real time_start = 0.0;
  real slope = 0.0;

  function automatic real clamp(input real value);
    if (value < 0.0) return 0.0;
    if (value > vctrl_max) return vctrl_max;
    return value;
  endfunction

  function automatic real vctrl();
    return clamp(vctrl_start + slope * (now() - time_start));
  endfunction

  task automatic settle(input real step);
    vctrl_start = en ? clamp(vctrl() + step) : 0.0;
    time_start = now();
    slope = en ? (up ? up_rate : 0.0) - (dn ? down_rate : 0.0) : 0.0;
  endtask

  // each pulse injects its offset once at its leading edge
  always @(posedge up) settle(up_offset);
  always @(negedge up) settle(0.0);
  always @(posedge dn) settle(-down_offset);
  always @(negedge dn) settle(0.0);

  // ring
  // f(VCTRL) interpolated on the curve, held at its end points outside it
  function automatic real frequency(input real control);
    if (control <= curve_vctrl[0]) return curve_frequency[0];
    for (int index = 1; index < points; index++) begin
      if (control <= curve_vctrl[index]) begin
        return curve_frequency[index-1] + (control - curve_vctrl[index-1])
            * (curve_frequency[index] - curve_frequency[index-1]) / (curve_vctrl[index] - curve_vctrl[index-1]);
      end
    end
    return curve_frequency[points-1];
  endfunction

  // the ring's own frequency noise, as a sum of first-order processes (time constant, rms) updated at
  // each interval start; a time constant far below the interval makes white noise of that interval
  real wander_state[MaxPoles];
  real wander = 0.0;
  real wander_last = -1.0;

  always @(posedge rstb) begin
    real decay;
    wander = 0.0;
    for (int index = 0; index < poles; index++) begin
      if (wander_last < 0.0) wander_state[index] = wander_sigma[index] * gaussian();
      else begin
        decay = $exp(-(now() - wander_last) / wander_time[index]);
        wander_state[index] = decay * wander_state[index] + wander_sigma[index] * $sqrt(1.0 - decay * decay) * gaussian();
      end
      wander += wander_state[index];
    end
    wander_last = now();
  end

  initial clk = 1'b0;

  always @(posedge en) begin : ring
    forever #(0.5e9 / (frequency(vctrl()) * (1.0 + wander))) clk = !clk;
  end

  // EN low stops the ring with CLK low and discharges Cp
  always @(negedge en) begin
    disable ring;
    clk = 1'b0;
    settle(0.0);
  end

  // ramp and hold
  // the ramp runs from RSTB rising to HOLD rising; a ramp cut short by the precharge is lost
  real  ramp_start;
  real  ramp_time;
  logic ramping = 1'b0;
  logic ramped = 1'b0;

  always @(posedge rstb) begin
    ramp_start = now();
    ramping = 1'b1;
    ramped = 1'b0;
  end

  always @(negedge rstb) ramping = 1'b0;

  always @(posedge hold) begin
    if (en && ramping) begin
      ramp_time = now() - ramp_start;
      ramping = 1'b0;
      ramped = 1'b1;
    end
  end

  // comparator
  // a ramp longer than the interval at balance ends below the held reference, so the pump steps up;
  // the SR latch holds DEC from one compare to the next, through a disable too
  function automatic real gaussian();
    real first;
    real second;
    first = ($unsigned($random(seed)) + 1.0) / 4294967296.0;
    second = $unsigned($random(seed)) / 4294967296.0;
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * Pi * second);
  endfunction

  initial dec = 1'b0;

  always @(posedge cmp) if (ramped) dec = ramp_time + noise * gaussian() > interval;

endmodule
