// h1 search of one half: bisection on the common shift, h1 set to the centre of the last error-free range.
module h1_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       abort,
  input  logic [3:0] settle_words,
  input  logic [6:0] shift_limit,       // first shift offset taken as failing, 64 for a full search
  input  logic       fixed,             // bisect on the shift alone, at h1 = fixed_code (eye scan)
  input  logic [4:0] fixed_code,
  input  logic       word_error,        // searched half erred after a correct bit of the other half
  input  logic       own_error,         // searched half erred, after any bit
  input  logic       other_error,       // other half erred
  output logic       busy,
  output logic       done,              // one cycle, result and failures valid
  output logic       none_at_zero,      // no error-free code at zero shift
  output logic       open_at_top,       // an error-free code at the largest shift
  output logic       code_write,
  output logic [4:0] h1_value,
  output logic [6:0] shift_value,
  output logic [6:0] final_shift,       // offset binary, 64 is zero
  output logic [4:0] range_low,
  output logic [4:0] range_high
);

  localparam int DWELL_WORDS = 8;       // 128 bits of each half, one PRBS7 period
  localparam logic [6:0] SHIFT_ZERO = 7'd64;

  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] APPLY  = 3'd1;
  localparam logic [2:0] SETTLE = 3'd2;
  localparam logic [2:0] DWELL  = 3'd3;
  localparam logic [2:0] DECIDE = 3'd4;
  localparam logic [2:0] NEXT   = 3'd5;
  localparam logic [2:0] FINISH = 3'd6;

  logic [2:0] state;
  logic [6:0] pass_shift;               // largest shift offset known to have an error-free code
  logic [6:0] fail_shift;               // smallest shift offset known to have none, 64 before any
  logic [6:0] trial_shift;
  logic [4:0] code;
  logic       upper;                    // bisecting for the upper edge
  logic [5:0] upper_fail;               // lowest code above new_low known to err
  logic [5:0] upper_pass_next;
  logic [5:0] upper_fail_next;
  logic       found;
  logic [4:0] new_low;
  logic [4:0] new_high;
  logic [4:0] words;
  logic       erred;
  logic       other_erred;

  assign busy            = state != IDLE;
  assign upper_pass_next = erred ? 6'(new_high) : 6'(code);
  assign upper_fail_next = erred ? 6'(code) : upper_fail;

  // Each trial shift scans the last error-free range upward to its first error-free code, tries
  // the top of the range, and otherwise bisects between the two for the last error-free code. The
  // error-free codes are contiguous, so this finds the same edges as a sweep of every code.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      pass_shift   <= '0;
      fail_shift   <= '0;
      trial_shift  <= '0;
      code         <= '0;
      upper        <= 1'b0;
      upper_fail   <= '0;
      found        <= 1'b0;
      new_low      <= '0;
      new_high     <= '0;
      words        <= '0;
      erred        <= 1'b0;
      other_erred  <= 1'b0;
      done         <= 1'b0;
      none_at_zero <= 1'b0;
      open_at_top  <= 1'b0;
      code_write   <= 1'b0;
      h1_value     <= '0;
      shift_value  <= SHIFT_ZERO;
      final_shift  <= SHIFT_ZERO;
      range_low    <= '0;
      range_high   <= '0;
    end else begin
      code_write <= 1'b0;
      done       <= 1'b0;
      if (abort) begin
        state <= IDLE;
      end else case (state)
        IDLE:
          if (start) begin
            pass_shift   <= '0;
            fail_shift   <= shift_limit;
            trial_shift  <= '0;
            range_low    <= fixed ? fixed_code : 5'd0;
            range_high   <= fixed ? fixed_code : 5'd31;
            code         <= fixed ? fixed_code : 5'd0;
            upper        <= 1'b0;
            found        <= 1'b0;
            none_at_zero <= 1'b0;
            open_at_top  <= 1'b0;
            final_shift  <= SHIFT_ZERO;
            state        <= APPLY;
          end

        // ONE TRIAL
        APPLY: begin
          code_write  <= 1'b1;
          h1_value    <= code;
          shift_value <= SHIFT_ZERO + trial_shift;
          words       <= '0;
          erred       <= 1'b0;
          other_erred <= 1'b0;
          state       <= SETTLE;
        end
        SETTLE: begin
          words <= words + 5'd1;
          if (words >= 5'(settle_words)) begin
            words <= '0;
            state <= DWELL;
          end
        end
        DWELL: begin
          // An error of the other half fails the whole trial shift. Its errors select the wrong
          // slicer in the searched half, and the bits it still gets right are the ones whose next
          // bit (its precursor) favours them, so the bits left to the checker are not the searched
          // half's worst. The search therefore stays below both halves' edges, where the range is
          // still centred on h1. A word in which the searched half errs too only fails the code,
          // because a zero of the searched half read as one can make the other half err. A trial
          // ends at its first error, so only error-free codes take the whole dwell.
          erred       <= word_error || other_error;
          other_erred <= other_error && !own_error;
          words       <= words + 5'd1;
          if (word_error || other_error || words == 5'(DWELL_WORDS - 1)) state <= DECIDE;
        end

        // SCAN OF THE RANGE
        DECIDE:
          if (other_erred) begin
            found <= 1'b0;
            state <= NEXT;
          end else if (!upper) begin
            if (!erred) begin
              new_low  <= code;
              new_high <= code;
              found    <= 1'b1;
              if (code == range_high) state <= NEXT;
              else begin
                upper      <= 1'b1;
                upper_fail <= 6'(range_high) + 6'd1;
                code       <= range_high;
                state      <= APPLY;
              end
            end else if (code == range_high) begin
              found <= 1'b0;
              state <= NEXT;
            end else begin
              code  <= code + 5'd1;
              state <= APPLY;
            end
          end else begin
            if (!erred) new_high <= code;
            else        upper_fail <= 6'(code);
            if (upper_fail_next - upper_pass_next <= 6'd1) state <= NEXT;
            else begin
              code  <= 5'((upper_pass_next + upper_fail_next) >> 1);
              state <= APPLY;
            end
          end

        // BISECTION ON THE SHIFT
        NEXT: begin
          upper <= 1'b0;
          if (found) begin
            pass_shift <= trial_shift;
            range_low  <= new_low;
            range_high <= new_high;
          end else begin
            fail_shift <= trial_shift;
          end
          if (!found && trial_shift == 7'd0) begin
            none_at_zero <= 1'b1;
            state        <= FINISH;
          end else if (found ? (fail_shift - trial_shift <= 7'd1) : (trial_shift - pass_shift <= 7'd1)) begin
            state <= FINISH;
          end else begin
            trial_shift <= found ? 7'((8'(trial_shift) + 8'(fail_shift)) >> 1)
                                 : 7'((8'(pass_shift) + 8'(trial_shift)) >> 1);
            code        <= found ? new_low : range_low;
            state       <= APPLY;
          end
        end

        FINISH: begin
          code_write  <= 1'b1;
          h1_value    <= 5'((6'(range_low) + 6'(range_high) + 6'd1) >> 1);
          shift_value <= SHIFT_ZERO;
          final_shift <= SHIFT_ZERO + pass_shift;
          open_at_top <= !none_at_zero && pass_shift == 7'd63;
          done        <= 1'b1;
          state       <= IDLE;
        end
        default: state <= IDLE;
      endcase
    end

endmodule
