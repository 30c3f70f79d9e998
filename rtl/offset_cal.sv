// Offset calibration: binary search of each slicer's trim by the share of ones in its own half.
module offset_cal (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic [3:0]  settle_words,
  input  logic [31:0] word,
  output logic        busy,
  output logic        done,             // one cycle, flags valid
  output logic [1:0]  slicer,           // ea, eb, oa, ob
  output logic        trim_write,
  output logic [1:0]  trim_slicer,      // slicer that trim_value is for
  output logic [4:0]  trim_value,
  output logic [3:0]  flags             // slicer whose share never crossed one half
);

  localparam int CAL_WORDS  = 32;
  localparam int HALF_COUNT = CAL_WORDS * 16 / 2;

  localparam logic [2:0] ZERO_TRIAL = 3'd5;     // bit_index of the trial at code 0
  localparam logic [2:0] NEXT_TRIAL = 3'd6;     // bit_index of the trial at code + 1

  localparam logic [2:0] IDLE    = 3'd0;
  localparam logic [2:0] APPLY   = 3'd1;
  localparam logic [2:0] SETTLE  = 3'd2;
  localparam logic [2:0] COUNT   = 3'd3;
  localparam logic [2:0] DECIDE  = 3'd4;
  localparam logic [2:0] FINISH  = 3'd5;

  logic [2:0]  state;
  logic [4:0]  code;                    // bits decided so far
  logic [2:0]  bit_index;
  logic [4:0]  trial;
  logic [5:0]  words;
  logic [9:0]  ones;
  logic [9:0]  ones_code;               // ones counted at code
  logic [9:0]  ones_next;               // ones counted at code + 1
  logic        nearer_next;
  logic [15:0] half_bits;
  logic [4:0]  word_ones;
  logic        above;

  // ONES OF THE TESTED HALF
  for (genvar i = 0; i < 16; i++) begin : g_half
    assign half_bits[i] = slicer[1] ? word[2 * i + 1] : word[2 * i];
  end

  always_comb begin
    word_ones = '0;
    for (int i = 0; i < 16; i++) word_ones = word_ones + 5'(half_bits[i]);
  end

  // After the search, code is the largest code whose threshold lies below the input and code + 1
  // the next. The one whose share of ones is nearer one half is kept, which halves the residue.
  assign above       = ones > 10'(HALF_COUNT);
  assign nearer_next = 11'(ones_code) + 11'(ones_next) > 11'(2 * HALF_COUNT);
  assign trial       = (bit_index == ZERO_TRIAL) ? 5'd0 :
                       (bit_index == NEXT_TRIAL) ? code + 5'd1 : code | (5'd1 << bit_index);
  assign busy        = state != IDLE;

  // SEARCH
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      slicer      <= '0;
      code        <= '0;
      bit_index   <= '0;
      words       <= '0;
      ones        <= '0;
      ones_code   <= '0;
      ones_next   <= '0;
      flags       <= '0;
      trim_write  <= 1'b0;
      trim_slicer <= '0;
      trim_value  <= '0;
      done        <= 1'b0;
    end else begin
      trim_write <= 1'b0;
      done       <= 1'b0;
      if (abort) begin
        state <= IDLE;
      end else case (state)
        IDLE:
          if (start) begin
            state     <= APPLY;
            slicer    <= '0;
            code      <= '0;
            bit_index <= 3'd4;
            flags     <= '0;
          end
        APPLY: begin
          trim_write  <= 1'b1;
          trim_slicer <= slicer;
          trim_value  <= trial;
          words      <= '0;
          ones       <= '0;
          state      <= SETTLE;
        end
        SETTLE: begin
          words <= words + 6'd1;
          if (words >= 6'(settle_words)) begin
            words <= '0;
            state <= COUNT;
          end
        end
        COUNT: begin
          ones  <= ones + 10'(word_ones);
          words <= words + 6'd1;
          if (words == 6'(CAL_WORDS - 1)) state <= DECIDE;
        end
        DECIDE:
          // More ones than zeros means the threshold is still below the shorted input.
          case (bit_index)
            ZERO_TRIAL: begin
              if (!above) flags[slicer] <= 1'b1;
              ones_code <= ones;
              state     <= FINISH;
            end
            NEXT_TRIAL: begin
              ones_next <= ones;
              state     <= FINISH;
            end
            default: begin
              if (above) begin
                code      <= trial;
                ones_code <= ones;
              end else if (bit_index == 3'd0) begin
                ones_next <= ones;
              end
              if (bit_index != 3'd0) begin
                bit_index <= bit_index - 3'd1;
                state     <= APPLY;
              end else if (above && trial == 5'd31) begin
                flags[slicer] <= 1'b1;
                state         <= FINISH;
              end else if (above) begin
                bit_index <= NEXT_TRIAL;
                state     <= APPLY;
              end else if (code == 5'd0) begin
                bit_index <= ZERO_TRIAL;
                state     <= APPLY;
              end else begin
                state <= FINISH;
              end
            end
          endcase
        FINISH: begin
          trim_write  <= 1'b1;
          trim_slicer <= slicer;
          trim_value  <= (!flags[slicer] && nearer_next) ? code + 5'd1 : code;
          code       <= '0;
          bit_index  <= 3'd4;
          if (slicer == 2'd3) begin
            state <= IDLE;
            done  <= 1'b1;
          end else begin
            slicer <= slicer + 2'd1;
            state  <= APPLY;
          end
        end
        default: state <= IDLE;
      endcase
    end

endmodule
