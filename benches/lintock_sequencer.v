module lintock_sequencer (
    input  [4:0] din,
    output [1:0] dout
);

  // one vector each way, because vlnggen reorders scalar ports: [rstb lock plan2 plan1 plan0] and
  // [range done]
  //   plan 0  stay in the 100 MHz range, done after 8 whole intervals in lock
  //   plan 1  8 intervals in lock, then 25 MHz to lock and 8 intervals, then 100 MHz to lock again
  //   plan 2  8 intervals in lock, then 25 MHz to lock and 8 intervals
  //   plan 3  the 25 MHz range from the start, done after 8 whole intervals in lock
  //   plan 4  stay in the 100 MHz range, done after 8 whole intervals in lock
  // Eight intervals are four cycles of the locked dither; sixteen cost CI more CPU time than it has.
  // An interval counts in lock when it starts with LOCK high; the run ends at the start that closes
  // the last one, so that every counted interval is whole.
  wire       rstb = din[4];
  wire       lock = din[3];
  wire [2:0] plan = din[2:0];

  logic [2:0] stage = 3'd0;
  logic [4:0] starts = 5'd0;
  logic       toggled = 1'b0;
  logic       done = 1'b0;
  logic [7:0] falls = 8'd0;
  logic [7:0] falls_at_change = 8'd0;
  logic       changed = 1'b0;
  wire        waiting_fall = changed && falls == falls_at_change;

  function automatic logic [4:0] needed(input logic [2:0] which, input logic [2:0] at);
    case (which)
      3'd1: return at == 3'd2 ? 5'd2 : 5'd9;
      default: return 5'd9;
    endcase
  endfunction

  function automatic logic [2:0] last_stage(input logic [2:0] which);
    case (which)
      3'd1: return 3'd2;
      3'd2: return 3'd1;
      default: return 3'd0;
    endcase
  endfunction

  always @(posedge rstb) begin
    if (!done && !waiting_fall && lock) begin
      if (starts + 5'd1 == needed(plan, stage)) begin
        starts <= 5'd0;
        if (stage == last_stage(plan)) done <= 1'b1;
        else begin
          stage <= stage + 3'd1;
          toggled <= !toggled;
          changed <= 1'b1;
          falls_at_change <= falls;
        end
      end else starts <= starts + 5'd1;
    end
  end

  // after a change of range the logic drops LOCK; only a later rise counts
  always @(negedge lock) falls <= falls + 8'd1;

  assign dout = {(plan == 3'd3) ^ toggled, done};

endmodule
