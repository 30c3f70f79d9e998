// Receive lane logic: word step, PRBS7 checker, training, phase ramp and registers.
module rx_ctrl (
  input  logic        clk_187,
  input  logic        clk_94,
  input  logic        rst_n,
  input  logic [15:0] din,
  output logic [31:0] word,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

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
  output logic [6:0]  ph,
  output logic        train_done,
  output logic        train_fail
);

  logic        rst_187_n, rst_94_n;
  logic        start, abort;
  logic [3:0]  settle_words;
  logic [15:0] timeout_cal, timeout_lock, timeout_search, timeout_phase;
  logic        trim_we, h1_we, shift_we, calforce_we, ph_we;
  logic [31:0] write_data;
  logic        busy, locked, checker_restart;
  logic [3:0]  phase;
  logic [3:0]  cause, flags;
  logic [15:0] train_cycles;
  logic        searched_even, searched_odd;
  logic [4:0]  errors_even, errors_odd;

  logic        cal_start, cal_busy, cal_done, cal_trim_write;
  logic [1:0]  cal_slicer, cal_trim_slicer;
  logic [4:0]  cal_trim_value;
  logic [3:0]  cal_flags;

  logic        search_start, search_half, search_fixed, search_done;
  logic [6:0]  search_limit;
  logic        search_none_at_zero, search_open_at_top, search_code_write;
  logic [4:0]  search_h1_value, search_range_low, search_range_high;
  logic [6:0]  search_shift_value, search_final_shift;

  logic [6:0]  final_shift_e, final_shift_o;
  logic [4:0]  range_low_e, range_high_e, range_low_o, range_high_o;

  logic        phase_start, phase_coarse, phase_acquired, phase_done, phase_restart, phase_code_write;
  logic [6:0]  phase_code_value, edge_low, edge_high, edge_width;
  logic [6:0]  ph_start, ph_target;
  logic        scan_request, scan_done;
  logic [111:0] eye_points;

  // RESETS
  rst_sync u_rst_187 (.clk(clk_187), .rst_n(rst_n), .rst_sync_n(rst_187_n));
  rst_sync u_rst_94  (.clk(clk_94),  .rst_n(rst_n), .rst_sync_n(rst_94_n));

  // DATA PATH
  word_step u_word_step (
    .clk_187(clk_187), .clk_94(clk_94), .rst_187_n(rst_187_n), .rst_94_n(rst_94_n),
    .din(din), .word(word)
  );

  prbs7_checker u_checker (
    .clk(clk_94), .rst_n(rst_94_n), .restart(checker_restart), .word(word),
    .locked(locked), .searched_even(searched_even), .searched_odd(searched_odd),
    .errors_even(errors_even), .errors_odd(errors_odd)
  );

  // TRAINING
  offset_cal u_offset_cal (
    .clk(clk_94), .rst_n(rst_94_n), .start(cal_start), .abort(abort),
    .settle_words(settle_words), .word(word),
    .busy(cal_busy), .done(cal_done), .slicer(cal_slicer),
    .trim_write(cal_trim_write), .trim_slicer(cal_trim_slicer), .trim_value(cal_trim_value),
    .flags(cal_flags)
  );

  phase_search u_phase_search (
    .clk(clk_94), .rst_n(rst_94_n), .start(phase_start), .coarse(phase_coarse), .abort(abort),
    .settle_words(settle_words), .base(ph_target),
    .locked(locked), .word_error(|errors_even || |errors_odd),
    .acquired(phase_acquired), .done(phase_done), .checker_restart(phase_restart),
    .code_write(phase_code_write), .code(phase_code_value),
    .edge_low(edge_low), .edge_high(edge_high), .width(edge_width)
  );

  h1_search u_h1_search (
    .clk(clk_94), .rst_n(rst_94_n), .start(search_start), .abort(abort),
    .settle_words(settle_words), .shift_limit(search_limit), .fixed(search_fixed), .fixed_code(h1_e),
    .word_error(search_half ? searched_odd : searched_even),
    .own_error(search_half ? |errors_odd : |errors_even),
    .other_error(search_half ? |errors_even : |errors_odd),
    .busy(), .done(search_done),
    .none_at_zero(search_none_at_zero), .open_at_top(search_open_at_top),
    .code_write(search_code_write), .h1_value(search_h1_value), .shift_value(search_shift_value),
    .final_shift(search_final_shift), .range_low(search_range_low), .range_high(search_range_high)
  );

  train_seq u_train_seq (
    .clk(clk_94), .rst_n(rst_94_n), .start(start),
    .timeout_cal(timeout_cal), .timeout_lock(timeout_lock), .timeout_search(timeout_search),
    .timeout_phase(timeout_phase), .settle_words(settle_words), .ph_start(ph_start), .scan_request(scan_request),
    .trim_we(trim_we), .trim_wdata({write_data[28:24], write_data[20:16], write_data[12:8], write_data[4:0]}),
    .h1_we(h1_we), .h1_wdata({write_data[12:8], write_data[4:0]}),
    .shift_we(shift_we), .shift_wdata(write_data[6:0]),
    .calforce_we(calforce_we), .calforce_wdata(write_data[4:0]),
    .ph_we(ph_we), .ph_wdata(write_data[6:0]),
    .cal_start(cal_start), .cal_busy(cal_busy), .cal_done(cal_done), .cal_slicer(cal_slicer),
    .cal_trim_write(cal_trim_write), .cal_trim_slicer(cal_trim_slicer), .cal_trim_value(cal_trim_value),
    .cal_flags(cal_flags),
    .search_start(search_start), .search_half(search_half), .search_limit(search_limit),
    .search_fixed(search_fixed), .search_done(search_done),
    .search_none_at_zero(search_none_at_zero), .search_open_at_top(search_open_at_top),
    .search_code_write(search_code_write), .search_h1_value(search_h1_value),
    .search_shift_value(search_shift_value), .search_final_shift(search_final_shift),
    .search_range_low(search_range_low), .search_range_high(search_range_high),
    .phase_start(phase_start), .phase_coarse(phase_coarse), .phase_acquired(phase_acquired),
    .phase_done(phase_done), .phase_restart(phase_restart), .phase_code_write(phase_code_write),
    .phase_code_value(phase_code_value),
    .checker_restart(checker_restart), .abort(abort),
    .trim_ea(trim_ea), .trim_eb(trim_eb), .trim_oa(trim_oa), .trim_ob(trim_ob),
    .h1_e(h1_e), .h1_o(h1_o), .shift(shift), .cal(cal),
    .force_en_e(force_en_e), .force_val_e(force_val_e), .force_en_o(force_en_o), .force_val_o(force_val_o),
    .ph_target(ph_target),
    .busy(busy), .phase(phase), .train_done(train_done), .train_fail(train_fail),
    .cause(cause), .flags(flags), .train_cycles(train_cycles),
    .final_shift_e(final_shift_e), .range_low_e(range_low_e), .range_high_e(range_high_e),
    .final_shift_o(final_shift_o), .range_low_o(range_low_o), .range_high_o(range_high_o),
    .scan_done(scan_done), .eye_points(eye_points)
  );

  ph_ramp u_ph_ramp (.clk_187(clk_187), .rst_187_n(rst_187_n), .target(ph_target), .ph(ph));

  // REGISTERS
  apb_regs u_apb_regs (
    .clk(clk_94), .rst_n(rst_94_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .start(start), .settle_words(settle_words),
    .timeout_cal(timeout_cal), .timeout_lock(timeout_lock), .timeout_search(timeout_search),
    .timeout_phase(timeout_phase), .ph_start(ph_start), .scan_request(scan_request),
    .trim_we(trim_we), .h1_we(h1_we), .shift_we(shift_we), .calforce_we(calforce_we), .ph_we(ph_we),
    .write_data(write_data),
    .busy(busy), .train_done(train_done), .train_fail(train_fail), .locked(locked),
    .cause(cause), .flags(flags), .phase(phase), .scan_done(scan_done), .train_cycles(train_cycles),
    .errors_even(errors_even), .errors_odd(errors_odd),
    .trim_ea(trim_ea), .trim_eb(trim_eb), .trim_oa(trim_oa), .trim_ob(trim_ob),
    .h1_e(h1_e), .h1_o(h1_o), .shift(shift), .cal(cal),
    .force_en_e(force_en_e), .force_val_e(force_val_e), .force_en_o(force_en_o), .force_val_o(force_val_o),
    .final_shift_e(final_shift_e), .range_low_e(range_low_e), .range_high_e(range_high_e),
    .final_shift_o(final_shift_o), .range_low_o(range_low_o), .range_high_o(range_high_o),
    .ph_target(ph_target), .edge_low(edge_low), .edge_high(edge_high), .edge_width(edge_width),
    .eye_points(eye_points)
  );

endmodule
