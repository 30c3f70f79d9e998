// Bench top: deserialiser clocks around rx_ctrl, with its codes packed for the words generator.
module tb_top;

  logic        clk_187 = 1'b0;
  logic        clk_94  = 1'b0;
  logic        rst_n   = 1'b0;
  logic [15:0] din     = '0;
  logic        psel    = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite  = 1'b0;
  logic [7:0]  paddr   = '0;
  logic [31:0] pwdata  = '0;

  logic [31:0] word, prdata;
  logic        pready, pslverr;
  logic [4:0]  trim_ea, trim_eb, trim_oa, trim_ob, h1_e, h1_o;
  logic [6:0]  shift, ph;
  logic        cal, force_en_e, force_val_e, force_en_o, force_val_o, train_done, train_fail;
  logic [48:0] codes;

  // CLOCKS
  // clk_94 follows every second clk_187 rising edge by 0.5 ns, as the divider in the deserialiser does.
  always #2.6666667 clk_187 = ~clk_187;
  always @(posedge clk_187) clk_94 <= #0.5 ~clk_94;

  rx_ctrl u_dut (.*);

  assign codes = {trim_ea, trim_eb, trim_oa, trim_ob, h1_e, h1_o, shift,
                  cal, force_en_e, force_val_e, force_en_o, force_val_o, ph};

endmodule
