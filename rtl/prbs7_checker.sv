// PRBS7 checker (x^7 + x^6 + 1) that seeds from the received bits and runs free once locked.
module prbs7_checker (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,          // drop lock and seed again
  input  logic [31:0] word,             // word[0] oldest, even bits at word[2i]
  output logic        locked,
  output logic        searched_even,    // even error after a correct odd bit, in the last word
  output logic        searched_odd,     // odd error after a correct even bit, in the last word
  output logic [4:0]  errors_even,      // even errors in the last word
  output logic [4:0]  errors_odd
);

  // Eight error-free words are 256 predicted bits, so lock takes at least 254 after the seed.
  localparam int LOCK_WORDS = 8;

  logic [6:0]  history;                 // last seven bits, bit 0 oldest
  logic [3:0]  good_words;
  logic        last_odd_error;
  logic [38:0] received;
  logic [38:0] expected;
  logic [31:0] mismatch;
  logic [15:0] even_errors, odd_errors;
  logic        even_hit, odd_hit;
  logic [4:0]  even_count, odd_count;

  // PREDICTION
  // While searching, each bit is predicted from the seven bits received before it, and a bit
  // after seven zeros counts as an error because all zeros also satisfy the recurrence.
  always_comb begin
    received = {word, history};
    expected = {32'b0, history};
    for (int i = 0; i < 32; i++)
      expected[i + 7] = expected[i + 1] ^ expected[i];
    for (int i = 0; i < 32; i++)
      if (locked) mismatch[i] = word[i] ^ expected[i + 7];
      else        mismatch[i] = (word[i] ^ received[i + 1] ^ received[i]) | ~|received[i +: 7];
  end

  // ERROR COUNTS
  function automatic logic [4:0] ones(input logic [15:0] bits);
    ones = '0;
    for (int i = 0; i < 16; i++) ones = ones + 5'(bits[i]);
  endfunction

  for (genvar i = 0; i < 16; i++) begin : g_halves
    assign even_errors[i] = mismatch[2 * i];
    assign odd_errors[i]  = mismatch[2 * i + 1];
  end

  assign even_hit   = |(even_errors & ~{odd_errors[14:0], last_odd_error});
  assign odd_hit    = |(odd_errors & ~even_errors);
  assign even_count = ones(even_errors);
  assign odd_count  = ones(odd_errors);

  // STATE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history        <= '0;
      good_words     <= '0;
      locked         <= 1'b0;
      last_odd_error <= 1'b0;
      searched_even  <= 1'b0;
      searched_odd   <= 1'b0;
      errors_even    <= '0;
      errors_odd     <= '0;
    end else if (restart) begin
      history        <= '0;
      good_words     <= '0;
      locked         <= 1'b0;
      last_odd_error <= 1'b0;
      searched_even  <= 1'b0;
      searched_odd   <= 1'b0;
      errors_even    <= '0;
      errors_odd     <= '0;
    end else if (!locked) begin
      history <= word[31:25];
      if (|mismatch) good_words <= '0;
      else if (good_words == 4'(LOCK_WORDS - 1)) locked <= 1'b1;
      else good_words <= good_words + 4'd1;
    end else begin
      history        <= expected[38:32];
      last_odd_error <= mismatch[31];
      searched_even  <= even_hit;
      searched_odd   <= odd_hit;
      errors_even    <= even_count;
      errors_odd     <= odd_count;
    end

endmodule
