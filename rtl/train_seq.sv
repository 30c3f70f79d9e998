// Training sequencer: calibration, lock and both h1 searches under time-outs, and the code registers.
module train_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] timeout_cal,
  input  logic [15:0] timeout_lock,
  input  logic [15:0] timeout_search,
  input  logic [3:0]  settle_words,

  // overrides while not busy
  input  logic        trim_we,
  input  logic [19:0] trim_wdata,       // {ob, oa, eb, ea}
  input  logic        h1_we,
  input  logic [9:0]  h1_wdata,         // {o, e}
  input  logic        shift_we,
  input  logic [6:0]  shift_wdata,
  input  logic        calforce_we,
  input  logic [4:0]  calforce_wdata,   // {force_val_o, force_en_o, force_val_e, force_en_e, cal}

  // offset calibration
  output logic        cal_start,
  input  logic        cal_busy,
  input  logic        cal_done,
  input  logic [1:0]  cal_slicer,
  input  logic        cal_trim_write,
  input  logic [1:0]  cal_trim_slicer,
  input  logic [4:0]  cal_trim_value,
  input  logic [3:0]  cal_flags,

  // h1 search
  output logic        search_start,
  output logic        search_half,      // 0 even, 1 odd
  output logic [6:0]  search_limit,
  input  logic        search_done,
  input  logic        search_none_at_zero,
  input  logic        search_open_at_top,
  input  logic        search_code_write,
  input  logic [4:0]  search_h1_value,
  input  logic [6:0]  search_shift_value,
  input  logic [6:0]  search_final_shift,
  input  logic [4:0]  search_range_low,
  input  logic [4:0]  search_range_high,

  // checker
  input  logic        locked,
  output logic        checker_restart,
  output logic        abort,

  // codes
  output logic [4:0]  trim_ea,
  output logic [4:0]  trim_eb,
  output logic [4:0]  trim_oa,
  output logic [4:0]  trim_ob,
  output logic [4:0]  h1_e,
  output logic [4:0]  h1_o,
  output logic [6:0]  shift,
  output logic        cal,
  output logic        force_en_e,
  output logic        force_val_e,
  output logic        force_en_o,
  output logic        force_val_o,

  // status and results
  output logic        busy,
  output logic [2:0]  phase,
  output logic        train_done,
  output logic        train_fail,
  output logic [3:0]  cause,
  output logic [3:0]  flags,
  output logic [15:0] train_cycles,
  output logic [6:0]  final_shift_e,
  output logic [4:0]  range_low_e,
  output logic [4:0]  range_high_e,
  output logic [6:0]  final_shift_o,
  output logic [4:0]  range_low_o,
  output logic [4:0]  range_high_o
);

  localparam logic [2:0] IDLE      = 3'd0;
  localparam logic [2:0] CALIBRATE = 3'd1;
  localparam logic [2:0] RELEASE   = 3'd2;
  localparam logic [2:0] LOCK      = 3'd3;
  localparam logic [2:0] SEARCH_E  = 3'd4;
  localparam logic [2:0] SEARCH_O  = 3'd5;
  localparam logic [2:0] PREPARE   = 3'd6;

  localparam logic [3:0] CAUSE_NONE           = 4'd0;
  localparam logic [3:0] CAUSE_FLAGGED        = 4'd1;
  localparam logic [3:0] CAUSE_CAL_TIMEOUT    = 4'd2;
  localparam logic [3:0] CAUSE_LOCK_TIMEOUT   = 4'd3;
  localparam logic [3:0] CAUSE_SEARCH_TIMEOUT = 4'd4;
  localparam logic [3:0] CAUSE_NONE_AT_ZERO   = 4'd5;   // 5 even, 6 odd
  localparam logic [3:0] CAUSE_OPEN_AT_TOP    = 4'd7;   // 7 even, 8 odd

  localparam logic [4:0] TRIM_ZERO  = 5'd16;
  localparam logic [6:0] SHIFT_ZERO = 7'd64;

  logic [2:0]  state;
  logic [15:0] timer;
  logic        timed_out;
  logic        second_pass;               // even half searched again after the odd half

  assign busy            = state != IDLE;
  assign abort           = state == PREPARE || timed_out;
  assign checker_restart = state == RELEASE;
  assign search_half     = state == SEARCH_O;

  // The second even search ends where the odd search ended, at the lower of the two halves'
  // edges, so it bisects only below that shift. This saves the sweep of a wide range at a shift
  // with no error-free code.
  assign search_limit = second_pass ? final_shift_o - SHIFT_ZERO + 7'd1 : 7'd64;

  always_comb begin
    case (state)
      CALIBRATE:          timed_out = timer >= timeout_cal;
      LOCK:               timed_out = timer >= timeout_lock;
      SEARCH_E, SEARCH_O: timed_out = timer >= timeout_search;
      default:            timed_out = 1'b0;
    endcase
  end

  always_comb begin
    case (state)
      IDLE:      phase = train_fail ? 3'd7 : train_done ? 3'd6 : 3'd0;
      CALIBRATE: phase = 3'd1;
      RELEASE:   phase = 3'd2;
      LOCK:      phase = 3'd3;
      SEARCH_E:  phase = 3'd4;
      SEARCH_O:  phase = 3'd5;
      default:   phase = 3'd1;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      timer         <= '0;
      second_pass   <= 1'b0;
      cal_start     <= 1'b0;
      search_start  <= 1'b0;
      trim_ea       <= TRIM_ZERO;
      trim_eb       <= TRIM_ZERO;
      trim_oa       <= TRIM_ZERO;
      trim_ob       <= TRIM_ZERO;
      h1_e          <= '0;
      h1_o          <= '0;
      shift         <= SHIFT_ZERO;
      cal           <= 1'b0;
      force_en_e    <= 1'b0;
      force_val_e   <= 1'b0;
      force_en_o    <= 1'b0;
      force_val_o   <= 1'b0;
      train_done    <= 1'b0;
      train_fail    <= 1'b0;
      cause         <= CAUSE_NONE;
      flags         <= '0;
      train_cycles  <= '0;
      final_shift_e <= SHIFT_ZERO;
      range_low_e   <= '0;
      range_high_e  <= '0;
      final_shift_o <= SHIFT_ZERO;
      range_low_o   <= '0;
      range_high_o  <= '0;
    end else begin
      cal_start    <= 1'b0;
      search_start <= 1'b0;
      timer        <= timer + 16'd1;
      if (busy && train_cycles != 16'hffff) train_cycles <= train_cycles + 16'd1;

      if (start) begin
        state        <= PREPARE;
        train_done   <= 1'b0;
        train_fail   <= 1'b0;
        cause        <= CAUSE_NONE;
        flags        <= '0;
        train_cycles <= '0;
      end else if (timed_out) begin
        state      <= IDLE;
        train_fail <= 1'b1;
        cause      <= (state == CALIBRATE) ? CAUSE_CAL_TIMEOUT :
                      (state == LOCK)      ? CAUSE_LOCK_TIMEOUT : CAUSE_SEARCH_TIMEOUT;
        cal        <= 1'b0;
        force_en_e <= 1'b0;
        force_en_o <= 1'b0;
        shift      <= SHIFT_ZERO;
      end else case (state)
        IDLE: begin
          if (trim_we) {trim_ob, trim_oa, trim_eb, trim_ea} <= trim_wdata;
          if (h1_we) {h1_o, h1_e} <= h1_wdata;
          if (shift_we) shift <= shift_wdata;
          if (calforce_we) {force_val_o, force_en_o, force_val_e, force_en_e, cal} <= calforce_wdata;
        end

        // CALIBRATION
        PREPARE: begin
          state       <= CALIBRATE;
          timer       <= '0;
          cal_start   <= 1'b1;
          second_pass <= 1'b0;
          trim_ea     <= TRIM_ZERO;
          trim_eb     <= TRIM_ZERO;
          trim_oa     <= TRIM_ZERO;
          trim_ob     <= TRIM_ZERO;
          h1_e        <= '0;
          h1_o        <= '0;
          shift       <= SHIFT_ZERO;
          cal         <= 1'b1;
          force_en_e  <= 1'b0;
          force_en_o  <= 1'b0;
        end
        CALIBRATE: begin
          // Pin only the other half, on the value that selects the slicer under test.
          force_en_e  <= cal_busy && cal_slicer[1];
          force_val_e <= ~cal_slicer[0];
          force_en_o  <= cal_busy && !cal_slicer[1];
          force_val_o <= ~cal_slicer[0];
          if (cal_trim_write)
            case (cal_trim_slicer)
              2'd0: trim_ea <= cal_trim_value;
              2'd1: trim_eb <= cal_trim_value;
              2'd2: trim_oa <= cal_trim_value;
              default: trim_ob <= cal_trim_value;
            endcase
          if (cal_done) begin
            flags      <= cal_flags;
            cal        <= 1'b0;
            force_en_e <= 1'b0;
            force_en_o <= 1'b0;
            timer      <= '0;
            if (|cal_flags) begin
              state      <= IDLE;
              train_fail <= 1'b1;
              cause      <= CAUSE_FLAGGED;
            end else begin
              state <= RELEASE;
            end
          end
        end

        // LOCK
        RELEASE:
          // Words still in flight carry the calibration codes, so the checker ignores them.
          if (timer >= 16'(settle_words)) begin
            state <= LOCK;
            timer <= '0;
          end
        LOCK:
          if (locked) begin
            state        <= SEARCH_E;
            timer        <= '0;
            search_start <= 1'b1;
          end

        // H1 SEARCH
        SEARCH_E, SEARCH_O: begin
          if (search_code_write) begin
            if (state == SEARCH_O) h1_o <= search_h1_value;
            else                   h1_e <= search_h1_value;
            shift <= search_shift_value;
          end
          if (search_done) begin
            timer <= '0;
            shift <= SHIFT_ZERO;
            if (state == SEARCH_O) begin
              final_shift_o <= search_final_shift;
              range_low_o   <= search_range_low;
              range_high_o  <= search_range_high;
            end else begin
              final_shift_e <= search_final_shift;
              range_low_e   <= search_range_low;
              range_high_e  <= search_range_high;
            end
            if (search_none_at_zero || search_open_at_top) begin
              state      <= IDLE;
              train_fail <= 1'b1;
              cause      <= (search_none_at_zero ? CAUSE_NONE_AT_ZERO : CAUSE_OPEN_AT_TOP)
                            + 4'(state == SEARCH_O);
            end else if (state == SEARCH_O) begin
              // The even half is searched again once the odd half has its h1, because an odd half
              // left at h1 = 0 errs first and stops the even search low, where the even range can
              // reach code 0 and lose its centre.
              state        <= SEARCH_E;
              second_pass  <= 1'b1;
              search_start <= 1'b1;
            end else if (!second_pass) begin
              state        <= SEARCH_O;
              search_start <= 1'b1;
            end else begin
              state      <= IDLE;
              train_done <= 1'b1;
            end
          end
        end
        default: state <= IDLE;
      endcase
    end

endmodule
