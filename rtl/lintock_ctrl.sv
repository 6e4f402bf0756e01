module lintock_ctrl (
    input  logic clk,
    input  logic en,
    input  logic dec,
    output logic rstb,
    output logic hold,
    output logic cmp,
    output logic up,
    output logic dn,
    output logic lock
);

  localparam int unsigned Periods = 20;
  localparam int unsigned HoldPeriod = 16;
  localparam int unsigned ComparePeriod = 17;
  localparam int unsigned ResetPeriod = 18;
  localparam int unsigned PumpPeriod = 19;
  localparam int unsigned LockRise = 8;
  localparam int unsigned LockFall = 6;

  // enable release
  // EN clears at once; the release waits two edges so that no register leaves reset metastable
  logic [1:0] release_sync;
  logic       run;

  always_ff @(posedge clk or negedge en) begin
    if (!en) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};
  end

  assign run = release_sync[1];

  // interval counter
  // the first interval after release starts in the reset phase, so the ramp is precharged
  logic [4:0] period;
  logic [4:0] period_next;

  assign period_next = (period == 5'(Periods - 1)) ? 5'd0 : period + 5'd1;

  always_ff @(posedge clk or negedge en) begin
    if (!en) period <= 5'(ResetPeriod);
    else if (run) period <= period_next;
  end

  // decision flag
  // high through each reset period that follows a compare, so the edge into the pump period takes the
  // decision; it is registered a period early to keep the period decode off the lock detector's enables
  logic decide;

  always_ff @(posedge clk or negedge en) begin
    if (!en) decide <= 1'b0;
    else decide <= run && period == 5'(ComparePeriod);
  end

  // phase outputs
  // registered from the next period, so every switch sees one clean edge
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      rstb <= 1'b0;
      hold <= 1'b1;
      cmp  <= 1'b0;
      up   <= 1'b0;
      dn   <= 1'b0;
    end else if (run) begin
      rstb <= !(period_next == 5'(ResetPeriod) || period_next == 5'(PumpPeriod));
      hold <= period_next >= 5'(HoldPeriod);
      cmp  <= period_next == 5'(ComparePeriod);
      up   <= decide && dec;
      dn   <= decide && !dec;
    end
  end

  // lock detector
  // the previous decision is kept one-hot, both low before the first, so that DEC alone selects
  // whether this decision alternates
  logic       last_high;
  logic       last_low;
  logic       alternates;
  logic [3:0] alternations;
  logic [2:0] same_run;

  assign alternates = dec ? last_low : last_high;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      last_high    <= 1'b0;
      last_low     <= 1'b0;
      alternations <= 4'd0;
      same_run     <= 3'd0;
      lock         <= 1'b0;
    end else if (decide) begin
      last_high <= dec;
      last_low  <= !dec;
      if (alternates) begin
        same_run <= 3'd1;
        if (alternations != 4'(LockRise)) alternations <= alternations + 4'd1;
        if (alternations == 4'(LockRise - 1)) lock <= 1'b1;
      end else begin
        alternations <= 4'd0;
        if (same_run != 3'(LockFall)) same_run <= same_run + 3'd1;
        if (same_run == 3'(LockFall - 1)) lock <= 1'b0;
      end
    end
  end

endmodule
