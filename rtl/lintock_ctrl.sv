module lintock_ctrl (
    input  logic clk,
    input  logic en,
    input  logic range,
    input  logic dec,
    output logic rstb,
    output logic hold,
    output logic cmp,
    output logic up,
    output logic dn,
    output logic lock
);

  localparam int unsigned LockRise = 8;
  localparam int unsigned LockFall = 10;

  // enable release
  // EN clears at once; the release waits two edges so that no register leaves reset metastable
  logic [1:0] release_sync;
  logic       run;

  always_ff @(posedge clk or negedge en) begin
    if (!en) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};
  end

  assign run = release_sync[1];

  // range select
  // RANGE is asynchronous to CLK; the counter takes it from the second flop. A change of the
  // synchronised range restarts the interval in the reset phase at the next edge, so a ramp cut short
  // is never compared. EN low clears the range to 100 MHz, so an enable with RANGE high starts that way.
  logic [1:0] range_sync;
  logic       next_range;
  logic       interval_range;
  logic       restart;

  always_ff @(posedge clk or negedge en) begin
    if (!en) range_sync <= 2'b00;
    else range_sync <= {range_sync[0], range};
  end

  assign next_range = range_sync[1];
  assign restart = next_range != interval_range;

  always_ff @(posedge clk or negedge en) begin
    if (!en) interval_range <= 1'b0;
    else if (run) interval_range <= next_range;
  end

  // interval counter
  // counts down the periods left, so that hold, compare, reset and pump are the same counts in both
  // ranges and only the reload (19 or 7) depends on the range. It runs one period ahead of the phase
  // outputs, which are decoded from it straight from its flops, and the reload is flagged a period
  // early (high through every reset period). The first interval after release starts in the reset
  // phase, so the ramp is precharged.
  localparam logic [4:0] Hold = 5'd3;
  localparam logic [4:0] Compare = 5'd2;
  localparam logic [4:0] Reset = 5'd1;
  localparam logic [4:0] Pump = 5'd0;

  logic [4:0] next_left;
  logic       reload;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      next_left <= Pump;
      reload    <= 1'b1;
    end else if (run) begin
      if (restart) next_left <= Pump;
      else if (reload) next_left <= next_range ? 5'd7 : 5'd19;
      else next_left <= next_left - 5'd1;
      reload <= restart || next_left == Reset;
    end
  end

  // phase outputs
  // registered, so every switch sees one clean edge; a restart enters the reset phase and drops a
  // decision still waiting for its pump period. The decision flag is high through each reset period
  // that follows a compare, so the edge into the pump period takes the decision.
  logic decide;
  logic up_pulse;
  logic dn_pulse;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      rstb     <= 1'b0;
      hold     <= 1'b1;
      cmp      <= 1'b0;
      decide   <= 1'b0;
      up_pulse <= 1'b0;
      dn_pulse <= 1'b0;
    end else if (run) begin
      rstb     <= !restart && next_left > Reset;
      hold     <= restart || next_left <= Hold;
      cmp      <= !restart && next_left == Compare;
      decide   <= !restart && cmp;
      up_pulse <= !restart && decide && dec;
      dn_pulse <= !restart && decide && !dec;
    end
  end

  // half step in lock
  // the falling edge ends a pulse that runs while LOCK is high. Each output gate sees one input
  // change at a time, and EN low takes both inputs low, so UP and DN cannot glitch.
  logic pump_allow;

  always_ff @(negedge clk or negedge en) begin
    if (!en) pump_allow <= 1'b0;
    else pump_allow <= !(lock && (up_pulse || dn_pulse));
  end

  assign up = up_pulse && pump_allow;
  assign dn = dn_pulse && pump_allow;

  // lock detector
  // the previous decision is kept one-hot, both low before the first, so that DEC alone selects
  // whether this decision alternates. A reset period with no decision waiting comes only after a
  // restart or the release, and clears the history; LOCK itself falls at the restart edge.
  logic       last_high;
  logic       last_low;
  logic       alternates;
  logic [3:0] alternations;
  logic [3:0] same_run;

  assign alternates = dec ? last_low : last_high;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      last_high    <= 1'b0;
      last_low     <= 1'b0;
      alternations <= 4'd0;
      same_run     <= 4'd0;
      lock         <= 1'b0;
    end else begin
      if (decide) begin
        last_high <= dec;
        last_low  <= !dec;
        if (alternates) begin
          same_run <= 4'd1;
          if (alternations != 4'(LockRise)) alternations <= alternations + 4'd1;
          if (alternations == 4'(LockRise - 1)) lock <= 1'b1;
        end else begin
          alternations <= 4'd0;
          if (same_run != 4'(LockFall)) same_run <= same_run + 4'd1;
          if (same_run == 4'(LockFall - 1)) lock <= 1'b0;
        end
      end else if (reload) begin
        last_high    <= 1'b0;
        last_low     <= 1'b0;
        alternations <= 4'd0;
        same_run     <= 4'd0;
      end
      if (restart) lock <= 1'b0;
    end
  end

endmodule
