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

  // phase outputs
  // registered from the next period, so every switch sees one clean edge
  logic compared;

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
      up   <= period_next == 5'(PumpPeriod) && compared && dec;
      dn   <= period_next == 5'(PumpPeriod) && compared && !dec;
    end
  end

  // a decision exists only after the first compare since release
  always_ff @(posedge clk or negedge en) begin
    if (!en) compared <= 1'b0;
    else if (run && period == 5'(ComparePeriod)) compared <= 1'b1;
  end

  // lock detector
  logic       decide;
  logic       last_dec;
  logic       have_last;
  logic [3:0] alternations;
  logic [2:0] same_run;

  assign decide = run && compared && period_next == 5'(PumpPeriod);

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      last_dec     <= 1'b0;
      have_last    <= 1'b0;
      alternations <= 4'd0;
      same_run     <= 3'd0;
      lock         <= 1'b0;
    end else if (decide) begin
      last_dec  <= dec;
      have_last <= 1'b1;
      if (have_last && dec != last_dec) begin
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
