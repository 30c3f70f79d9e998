// Reset test: counts rx_ctrl output bits that are unknown once reset has been asserted.
module reset_tb;

  logic        clk_187 = 1'b0;
  logic        clk_94  = 1'b0;
  logic        rst_n   = 1'b1;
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

  logic [116:0] outputs, unknown;
  logic [6:0]   prbs = 7'h7f;
  integer       samples = 0;
  integer       count;

  always #2.6666667 clk_187 = ~clk_187;
  always @(posedge clk_187) clk_94 <= #0.5 ~clk_94;

  rx_ctrl u_dut (.*);

  assign outputs = {word, prdata, pready, pslverr, trim_ea, trim_eb, trim_oa, trim_ob, h1_e, h1_o, shift,
                    cal, force_en_e, force_val_e, force_en_o, force_val_o, ph, train_done, train_fail};

  // DESERIALISER WORDS
  // A PRBS7 stream keeps din known and moving once reset is released. While cal is high each half
  // decides as a slicer with its threshold at trim 17.5 would, so calibration ends and training
  // goes on to the phase step.
  always @(posedge clk_187)
    if (rst_n) begin
      for (int i = 0; i < 16; i++) begin
        if (!cal)         din[i] <= prbs[6] ^ prbs[5];
        else if (i % 2 == 0) din[i] <= (force_val_o ? trim_ea : trim_eb) < 5'd18;
        else              din[i] <= (force_val_e ? trim_oa : trim_ob) < 5'd18;
        prbs = {prbs[5:0], prbs[6] ^ prbs[5]};
      end
    end

  task automatic sample;
    for (int i = 0; i < 117; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    samples = samples + 1;
  endtask

  task automatic read_status;
    @(negedge clk_94);
    psel  = 1'b1;
    paddr = 8'h04;
    @(negedge clk_94);
    penable = 1'b1;
    #1 sample();
    @(negedge clk_94);
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  initial begin
    unknown = '0;

    // POWER-UP, THEN RESET BETWEEN CLOCK EDGES
    #13.7 rst_n = 1'b0;
    #1 sample();
    repeat (6) begin
      @(negedge clk_94);
      sample();
    end
    @(posedge clk_94);
    #1 rst_n = 1'b1;

    // TRAINING AFTER RELEASE
    // The second reset waits for the phase step (state 7), so that it lands while the phase ramp moves.
    repeat (400) begin
      @(negedge clk_94);
      sample();
    end
    read_status();
    for (int words = 0; words < 3000 && u_dut.u_train_seq.state != 4'd7; words++) begin
      @(negedge clk_94);
      sample();
    end
    repeat (20) begin
      @(negedge clk_94);
      sample();
    end

    // SECOND RESET IN THE MIDDLE OF TRAINING
    $display("state at the second reset = %0d", u_dut.u_train_seq.state);
    #3.1 rst_n = 1'b0;
    #0.2 sample();
    repeat (3) begin
      @(negedge clk_94);
      sample();
    end
    @(posedge clk_94);
    #1 rst_n = 1'b1;
    repeat (100) begin
      @(negedge clk_94);
      sample();
    end
    read_status();

    count = 0;
    for (int i = 0; i < 117; i++) count = count + unknown[i];
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
