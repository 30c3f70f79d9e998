// Last 16:32 step of the deserialiser, from clk_187 words to clk_94 words.
module word_step (
  input  logic        clk_187,
  input  logic        clk_94,
  input  logic        rst_187_n,
  input  logic        rst_94_n,
  input  logic [15:0] din,
  output logic [31:0] word
);

  // clk_94 is clk_187 divided by two, and its rising edge follows a clk_187 rising edge by less
  // than one clk_187 period. The pair register loads on the clk_187 edge after each clk_94 edge,
  // so it holds for two clk_187 periods around the next clk_94 edge whatever that delay is.

  logic        toggle;                // clk_94
  logic        toggle_seen;           // clk_187
  logic [15:0] older;
  logic [31:0] pair;

  // CLK_94 SIDE
  always_ff @(posedge clk_94 or negedge rst_94_n)
    if (!rst_94_n) toggle <= 1'b0;
    else           toggle <= ~toggle;

  always_ff @(posedge clk_94 or negedge rst_94_n)
    if (!rst_94_n) word <= '0;
    else           word <= pair;

  // CLK_187 SIDE
  always_ff @(posedge clk_187 or negedge rst_187_n)
    if (!rst_187_n) begin
      toggle_seen <= 1'b0;
      older       <= '0;
      pair        <= '0;
    end else begin
      toggle_seen <= toggle;
      older       <= din;
      if (toggle != toggle_seen) pair <= {din, older};
    end

endmodule
