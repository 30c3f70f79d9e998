// Phase step: coarse trials until the checker locks, then both edges of the error-free phase range and its centre.
module phase_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       coarse,            // begin with coarse trials from base, else search the edges about base
  input  logic       abort,
  input  logic [3:0] settle_words,
  input  logic [6:0] base,
  input  logic       locked,
  input  logic       word_error,        // either half erred in the last word
  output logic       acquired,          // one cycle, the checker locked on a coarse trial
  output logic       done,              // one cycle, the centre is set and error-free
  output logic       checker_restart,
  output logic       code_write,        // one cycle, with code
  output logic [6:0] code,
  output logic [6:0] edge_low,
  output logic [6:0] edge_high,
  output logic [6:0] width              // error-free codes from edge_low to edge_high
);

  localparam int DWELL_WORDS = 8;       // as the h1 search
  localparam int LOCK_WORDS  = 16;      // a seed word, eight clean words and room for one error
  localparam logic [6:0] COARSE_STEP = 7'd16;   // a quarter UI
  localparam logic [6:0] REACH       = 7'd64;   // one UI, the same bit of the next eye, never error-free

  // Words for the ramp to cover a move, four codes a word and one more for its two cycles of
  // registers: a coarse step, and half a UI from the reference to a first trial or the centre.
  localparam logic [4:0] COARSE_WORDS  = 5'd5;
  localparam logic [4:0] HALF_UI_WORDS = 5'd9;

  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] MOVE   = 3'd1;
  localparam logic [2:0] WAIT   = 3'd2;
  localparam logic [2:0] LOCK   = 3'd3;
  localparam logic [2:0] DWELL  = 3'd4;
  localparam logic [2:0] DECIDE = 3'd5;

  logic [2:0] state;
  logic       trying;                   // coarse trials, before the checker locks
  logic       verifying;                // dwell at the centre
  logic       lower;                    // bisecting the lower edge
  logic       hopping;                  // moving to the reference on the way to the other side
  logic [6:0] reference;                // code at which the checker locked, or the centre
  logic [6:0] offset;                   // of the trial from the reference, down when lower
  logic [6:0] pass_offset;              // largest offset known to be error-free
  logic [6:0] fail_offset;              // smallest offset known to err
  logic [6:0] upper_pass;
  logic [6:0] pass_next;
  logic [6:0] fail_next;
  logic [6:0] middle;
  logic [6:0] interval;
  logic [6:0] lean;                     // upper less lower pass offset, signed
  logic [4:0] ramp_words;               // for the ramp to reach the next code
  logic [5:0] words;
  logic       erred;

  assign code            = hopping ? reference : lower ? reference - offset : reference + offset;
  assign code_write      = state == MOVE;
  assign checker_restart = trying && (state == MOVE || state == WAIT);

  assign pass_next = erred ? pass_offset : offset;
  assign fail_next = erred ? offset : fail_offset;
  assign middle    = 7'((8'(pass_next) + 8'(fail_next)) >> 1);
  assign interval  = fail_next - pass_next;
  assign lean      = upper_pass - pass_offset;


  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      trying      <= 1'b0;
      verifying   <= 1'b0;
      lower       <= 1'b0;
      hopping     <= 1'b0;
      reference   <= '0;
      offset      <= '0;
      pass_offset <= '0;
      fail_offset <= '0;
      upper_pass  <= '0;
      ramp_words  <= '0;
      words       <= '0;
      erred       <= 1'b0;
      acquired    <= 1'b0;
      done        <= 1'b0;
      edge_low    <= '0;
      edge_high   <= '0;
      width       <= '0;
    end else begin
      acquired <= 1'b0;
      done     <= 1'b0;
      if (abort) begin
        state   <= IDLE;
        trying  <= 1'b0;
        hopping <= 1'b0;
      end else case (state)
        IDLE:
          if (start) begin
            trying      <= coarse;
            verifying   <= 1'b0;
            lower       <= 1'b0;
            reference   <= base;
            offset      <= coarse ? 7'd0 : REACH / 2;
            ramp_words  <= coarse ? COARSE_WORDS : HALF_UI_WORDS;
            pass_offset <= '0;
            fail_offset <= REACH;
            state       <= MOVE;
          end

        // ONE TRIAL
        // The ramp takes the short way round, and every move stays below half a turn, because the
        // way round decides whether the stream slips by a whole period (two bits) against the
        // checker. A move from one side of the reference to the other passes through it.
        MOVE: begin
          words <= 6'(ramp_words) + (hopping ? 6'd0 : 6'(settle_words));
          erred <= 1'b0;
          state <= WAIT;
        end
        WAIT:
          if (words != 6'd0) begin
            words <= words - 6'd1;
          end else begin
            hopping <= 1'b0;
            ramp_words <= HALF_UI_WORDS;
            if (hopping && verifying) begin
              reference <= reference + 7'($signed(lean) >>> 1);
              offset    <= '0;
            end
            state <= hopping ? MOVE : trying ? LOCK : DWELL;
          end
        LOCK: begin
          words <= words + 6'd1;
          if (locked) begin
            acquired   <= 1'b1;
            trying     <= 1'b0;
            reference  <= code;
            offset     <= REACH / 2;
            ramp_words <= HALF_UI_WORDS;
            state      <= MOVE;
          end else if (words == 6'(LOCK_WORDS - 1)) begin
            offset     <= offset + COARSE_STEP;
            ramp_words <= COARSE_WORDS;
            state      <= MOVE;
          end
        end
        DWELL: begin
          erred <= erred || word_error;
          words <= words + 6'd1;
          if (word_error || words == 6'(DWELL_WORDS - 1)) state <= DECIDE;
        end

        // BISECTION OF EACH EDGE
        // Within one UI either side of a code where the checker locked, the error-free codes are
        // contiguous: one UI away the same phase of the next eye delivers the neighbouring bit,
        // which the free-running checker counts as wrong.
        DECIDE: begin
          state <= MOVE;
          if (verifying) begin
            if (erred) begin
              // The centre errs, so the far end has stopped or the checker has lost the stream:
              // coarse trials lock it again from here.
              trying     <= 1'b1;
              verifying  <= 1'b0;
              ramp_words <= COARSE_WORDS;
            end else begin
              done  <= 1'b1;
              state <= IDLE;
            end
          end else if (interval > 7'd1) begin
            // The next trial lies at most half the new interval from this one.
            pass_offset <= pass_next;
            fail_offset <= fail_next;
            offset      <= middle;
            ramp_words  <= 5'(interval[6:3]) + 5'd2;
          end else if (!lower) begin
            upper_pass  <= pass_next;
            pass_offset <= '0;
            fail_offset <= REACH;
            offset      <= REACH / 2;
            ramp_words  <= 5'(offset[6:2]) + 5'd2;
            lower       <= 1'b1;
            hopping     <= 1'b1;
          end else begin
            edge_low    <= reference - pass_next;
            edge_high   <= reference + upper_pass;
            width       <= upper_pass + pass_next + 7'd1;
            pass_offset <= pass_next;
            ramp_words  <= 5'(offset[6:2]) + 5'd2;
            lower       <= 1'b0;
            verifying   <= 1'b1;
            hopping     <= 1'b1;
          end
        end
        default: state <= IDLE;
      endcase
    end

endmodule
