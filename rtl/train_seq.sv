// Training sequencer: calibration, phase step and h1 searches under time-outs, the eye scan, and the code registers.
module train_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] timeout_cal,
  input  logic [15:0] timeout_lock,
  input  logic [15:0] timeout_search,
  input  logic [15:0] timeout_phase,
  input  logic [3:0]  settle_words,
  input  logic [6:0]  ph_start,
  input  logic        scan_request,

  // overrides while not busy
  input  logic        trim_we,
  input  logic [19:0] trim_wdata,       // {ob, oa, eb, ea}
  input  logic        h1_we,
  input  logic [9:0]  h1_wdata,         // {o, e}
  input  logic        shift_we,
  input  logic [6:0]  shift_wdata,
  input  logic        calforce_we,
  input  logic [4:0]  calforce_wdata,   // {force_val_o, force_en_o, force_val_e, force_en_e, cal}
  input  logic        ph_we,
  input  logic [6:0]  ph_wdata,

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
  output logic        search_fixed,
  input  logic        search_done,
  input  logic        search_none_at_zero,
  input  logic        search_open_at_top,
  input  logic        search_code_write,
  input  logic [4:0]  search_h1_value,
  input  logic [6:0]  search_shift_value,
  input  logic [6:0]  search_final_shift,
  input  logic [4:0]  search_range_low,
  input  logic [4:0]  search_range_high,

  // phase step
  output logic        phase_start,
  output logic        phase_coarse,
  input  logic        phase_acquired,
  input  logic        phase_done,
  input  logic        phase_restart,
  input  logic        phase_code_write,
  input  logic [6:0]  phase_code_value,

  // checker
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
  output logic [6:0]  ph_target,

  // status and results
  output logic        busy,
  output logic [3:0]  phase,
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
  output logic [4:0]  range_high_o,
  output logic        scan_done,
  output logic [111:0] eye_points       // point k at [7k +: 7], phase code of the scan's centre + 4 (k - 8)
);

  localparam logic [3:0] IDLE        = 4'd0;
  localparam logic [3:0] CALIBRATE   = 4'd1;
  localparam logic [3:0] RELEASE     = 4'd2;
  localparam logic [3:0] LOCK        = 4'd3;
  localparam logic [3:0] SEARCH_E    = 4'd4;
  localparam logic [3:0] SEARCH_O    = 4'd5;
  localparam logic [3:0] PREPARE     = 4'd6;
  localparam logic [3:0] PHASE       = 4'd7;
  localparam logic [3:0] SCAN_MOVE   = 4'd8;
  localparam logic [3:0] SCAN_SEARCH = 4'd9;
  localparam logic [3:0] SCAN_RETURN = 4'd10;

  localparam logic [3:0] CAUSE_NONE           = 4'd0;
  localparam logic [3:0] CAUSE_FLAGGED        = 4'd1;
  localparam logic [3:0] CAUSE_CAL_TIMEOUT    = 4'd2;
  localparam logic [3:0] CAUSE_LOCK_TIMEOUT   = 4'd3;
  localparam logic [3:0] CAUSE_SEARCH_TIMEOUT = 4'd4;
  localparam logic [3:0] CAUSE_NONE_AT_ZERO   = 4'd5;   // 5 even, 6 odd
  localparam logic [3:0] CAUSE_OPEN_AT_TOP    = 4'd7;   // 7 even, 8 odd
  localparam logic [3:0] CAUSE_PHASE_TIMEOUT  = 4'd9;

  localparam logic [4:0] TRIM_ZERO  = 5'd16;
  localparam logic [6:0] SHIFT_ZERO = 7'd64;
  localparam logic [6:0] SCAN_REACH = 7'd32;      // half a UI either side of the trained code
  localparam logic [6:0] SCAN_STEP  = 7'd4;

  // Words for the ramp to cover a move of SCAN_REACH or SCAN_STEP codes, four codes a word and one
  // word for its clk_187 register.
  localparam logic [15:0] SCAN_FAR_WORDS  = 16'd9;
  localparam logic [15:0] SCAN_NEAR_WORDS = 16'd2;

  logic [3:0]  state;
  logic [15:0] timer;
  logic        timed_out;
  logic        timing;                    // the state has a time-out
  logic [15:0] limit;
  logic        second_pass;               // even half searched again after the odd half
  logic        scanning;
  logic [3:0]  scan_point;
  logic [6:0]  scan_centre;

  assign scanning        = state == SCAN_MOVE || state == SCAN_SEARCH || state == SCAN_RETURN;
  assign busy            = state != IDLE;
  assign abort           = state == PREPARE || timed_out;
  assign checker_restart = state == RELEASE || phase_restart;
  assign search_half     = state == SEARCH_O;
  assign search_fixed    = scanning;

  // The second even search ends where the odd search ended, at the lower of the two halves'
  // edges, so it bisects only below that shift. This saves the sweep of a wide range at a shift
  // with no error-free code.
  assign search_limit = (second_pass && !scanning) ? final_shift_o - SHIFT_ZERO + 7'd1 : 7'd64;

  // One comparator serves every time-out.
  always_comb begin
    timing = 1'b1;
    case (state)
      CALIBRATE:          limit = timeout_cal;
      LOCK:               limit = timeout_lock;
      SEARCH_E, SEARCH_O: limit = timeout_search;
      PHASE:              limit = timeout_phase;
      default: begin
        limit  = timeout_cal;
        timing = 1'b0;
      end
    endcase
  end

  assign timed_out = timing && timer >= limit;

  always_comb begin
    case (state)
      IDLE:                                phase = train_fail ? 4'd7 : train_done ? 4'd6 : 4'd0;
      CALIBRATE, PREPARE:                  phase = 4'd1;
      RELEASE:                             phase = 4'd2;
      LOCK:                                phase = 4'd3;
      SEARCH_E:                            phase = 4'd4;
      SEARCH_O:                            phase = 4'd5;
      PHASE:                               phase = 4'd8;
      default:                             phase = 4'd9;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      timer         <= '0;
      second_pass   <= 1'b0;
      cal_start     <= 1'b0;
      search_start  <= 1'b0;
      phase_start   <= 1'b0;
      phase_coarse  <= 1'b0;
      scan_point    <= '0;
      scan_centre   <= '0;
      scan_done     <= 1'b0;
      ph_target     <= '0;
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
      phase_start  <= 1'b0;
      timer        <= timer + 16'd1;
      if (busy && !scanning && train_cycles != 16'hffff) train_cycles <= train_cycles + 16'd1;
      if (phase_code_write) ph_target <= phase_code_value;

      if (start) begin
        state        <= PREPARE;
        scan_done    <= 1'b0;
        train_done   <= 1'b0;
        train_fail   <= 1'b0;
        cause        <= CAUSE_NONE;
        flags        <= '0;
        train_cycles <= '0;
      end else if (timed_out) begin
        state      <= IDLE;
        train_fail <= 1'b1;
        cause      <= (state == CALIBRATE) ? CAUSE_CAL_TIMEOUT :
                      (state == LOCK)      ? CAUSE_LOCK_TIMEOUT :
                      (state == PHASE)     ? CAUSE_PHASE_TIMEOUT : CAUSE_SEARCH_TIMEOUT;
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
          if (ph_we) ph_target <= ph_wdata;
          if (scan_request) begin
            state       <= SCAN_MOVE;
            timer       <= '0;
            scan_done   <= 1'b0;
            scan_point  <= '0;
            scan_centre <= ph_target;
            ph_target   <= ph_target - SCAN_REACH;
          end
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
          ph_target   <= ph_start;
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

        // LOCK AND PHASE STEP
        RELEASE:
          // Words still in flight carry the calibration codes, so the checker ignores them.
          if (timer >= 16'(settle_words)) begin
            state        <= LOCK;
            timer        <= '0;
            phase_start  <= 1'b1;
            phase_coarse <= 1'b1;
          end
        LOCK:
          if (phase_acquired) begin
            state <= PHASE;
            timer <= '0;
          end
        PHASE:
          if (phase_done) begin
            timer <= '0;
            if (second_pass) begin
              state      <= IDLE;
              train_done <= 1'b1;
            end else begin
              state        <= SEARCH_E;
              search_start <= 1'b1;
            end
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
              // With h1 set the error-free phase range widens, so its edges are found again.
              state        <= PHASE;
              phase_start  <= 1'b1;
              phase_coarse <= 1'b0;
            end
          end
        end

        // EYE SCAN
        SCAN_MOVE:
          if (timer >= (scan_point == 4'd0 ? SCAN_FAR_WORDS : SCAN_NEAR_WORDS)) begin
            state        <= SCAN_SEARCH;
            search_start <= 1'b1;
          end
        SCAN_SEARCH: begin
          if (search_code_write) shift <= search_shift_value;
          if (search_done) begin
            shift      <= SHIFT_ZERO;
            timer      <= '0;
            scan_point <= scan_point + 4'd1;
            if (scan_point == 4'd15) begin
              state     <= SCAN_RETURN;
              ph_target <= scan_centre;
            end else begin
              state     <= SCAN_MOVE;
              ph_target <= ph_target + SCAN_STEP;
            end
          end
        end
        SCAN_RETURN:
          if (timer >= SCAN_FAR_WORDS) begin
            state     <= IDLE;
            scan_done <= 1'b1;
          end
        default: state <= IDLE;
      endcase
    end

  // EYE SCAN RESULTS
  // Each point enters at the top, so point 0 ends at the bottom. They hold no reset value, because
  // the registers read them only once a scan has filled them (scan_done).
  always_ff @(posedge clk)
    if (state == SCAN_SEARCH && search_done)
      eye_points <= {search_none_at_zero ? 7'd0 : search_final_shift, eye_points[111:7]};

endmodule
