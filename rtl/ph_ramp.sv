// Phase ramp: moves the interpolator code toward its target by at most two steps a clk_187 cycle, the short way round.
module ph_ramp (
  input  logic       clk_187,
  input  logic       rst_187_n,
  input  logic [6:0] target,            // clk_94
  output logic [6:0] ph
);

  // The same clock drives the deserialiser's divider, and a jump of n steps shortens one half
  // period by up to n steps of 5.21 ps. Two steps a cycle keep every half period within 10.4 ps
  // of nominal, so the divider cannot slip.

  logic [6:0] goal;                     // target, taken into clk_187
  logic [6:0] goal_seen;
  logic [6:0] ahead;                    // goal - ph, modulo 128
  logic       down;
  logic       last;                     // one step left

  // A new goal costs one cycle without a step, in which ahead is worked out afresh. Otherwise
  // ahead follows each step, so no cycle holds a subtraction and a step in series.
  assign down = ahead[6];               // half a turn away goes down
  assign last = ahead == 7'd1 || ahead == 7'd127;

  // A reset sets the code at once. The divider may slip then, which costs nothing because the
  // checker seeds again when training restarts.
  always_ff @(posedge clk_187 or negedge rst_187_n)
    if (!rst_187_n) begin
      goal      <= '0;
      goal_seen <= '0;
      ahead     <= '0;
      ph        <= '0;
    end else begin
      goal      <= target;
      goal_seen <= goal;
      if (goal != goal_seen) begin
        ahead <= goal - ph;
      end else if (last) begin
        ahead <= '0;
        ph    <= down ? ph - 7'd1 : ph + 7'd1;
      end else if (ahead != 7'd0) begin
        ahead <= down ? ahead + 7'd2 : ahead - 7'd2;
        ph    <= down ? ph - 7'd2 : ph + 7'd2;
      end
    end

endmodule
