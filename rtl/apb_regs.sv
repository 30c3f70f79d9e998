// APB register block of the receive lane logic.
module apb_regs (
  input  logic        clk,
  input  logic        rst_n,

  // APB, no wait states
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // control
  output logic        start,
  output logic [3:0]  settle_words,
  output logic [15:0] timeout_cal,
  output logic [15:0] timeout_lock,
  output logic [15:0] timeout_search,
  output logic [15:0] timeout_phase,
  output logic [6:0]  ph_start,
  output logic        scan_request,
  output logic        trim_we,
  output logic        h1_we,
  output logic        shift_we,
  output logic        calforce_we,
  output logic        ph_we,
  output logic [31:0] write_data,

  // status
  input  logic        busy,
  input  logic        train_done,
  input  logic        train_fail,
  input  logic        locked,
  input  logic [3:0]  cause,
  input  logic [3:0]  flags,
  input  logic [3:0]  phase,
  input  logic        scan_done,
  input  logic [15:0] train_cycles,
  input  logic [4:0]  errors_even,
  input  logic [4:0]  errors_odd,

  // codes and results
  input  logic [4:0]  trim_ea,
  input  logic [4:0]  trim_eb,
  input  logic [4:0]  trim_oa,
  input  logic [4:0]  trim_ob,
  input  logic [4:0]  h1_e,
  input  logic [4:0]  h1_o,
  input  logic [6:0]  shift,
  input  logic        cal,
  input  logic        force_en_e,
  input  logic        force_val_e,
  input  logic        force_en_o,
  input  logic        force_val_o,
  input  logic [6:0]  final_shift_e,
  input  logic [4:0]  range_low_e,
  input  logic [4:0]  range_high_e,
  input  logic [6:0]  final_shift_o,
  input  logic [4:0]  range_low_o,
  input  logic [4:0]  range_high_o,
  input  logic [6:0]  ph_target,
  input  logic [6:0]  edge_low,
  input  logic [6:0]  edge_high,
  input  logic [6:0]  edge_width,
  input  logic [111:0] eye_points
);

  localparam logic [7:0] CTRL           = 8'h00;
  localparam logic [7:0] STATUS         = 8'h04;
  localparam logic [7:0] TRAIN_TIME     = 8'h08;
  localparam logic [7:0] CONFIG         = 8'h0C;
  localparam logic [7:0] TRIM           = 8'h10;
  localparam logic [7:0] H1             = 8'h14;
  localparam logic [7:0] SHIFT          = 8'h18;
  localparam logic [7:0] CALFORCE       = 8'h1C;
  localparam logic [7:0] RESULT_E       = 8'h20;
  localparam logic [7:0] RESULT_O       = 8'h24;
  localparam logic [7:0] ERRORS_E       = 8'h28;
  localparam logic [7:0] ERRORS_O       = 8'h2C;
  localparam logic [7:0] TIMEOUT_CAL    = 8'h30;
  localparam logic [7:0] TIMEOUT_LOCK   = 8'h34;
  localparam logic [7:0] TIMEOUT_SEARCH = 8'h38;
  localparam logic [7:0] TIMEOUT_PHASE  = 8'h3C;
  localparam logic [7:0] PH             = 8'h40;
  localparam logic [7:0] PH_START       = 8'h44;
  localparam logic [7:0] PH_RESULT      = 8'h48;
  localparam logic [7:0] EYE_0          = 8'h50;
  localparam logic [7:0] EYE_1          = 8'h54;
  localparam logic [7:0] EYE_2          = 8'h58;
  localparam logic [7:0] EYE_3          = 8'h5C;

  localparam logic [23:0] COUNT_FULL = 24'hffffff;

  logic        access;
  logic        write;
  logic        mapped;
  logic        writable;
  logic        booting;
  logic [23:0] count_even;
  logic [23:0] count_odd;
  logic [24:0] sum_even;
  logic [24:0] sum_odd;
  logic [31:0] read_data;
  logic [31:0] eye_read;
  logic [1:0]  eye_bank;

  // DECODE
  always_comb begin
    mapped   = 1'b1;
    writable = 1'b0;
    case (paddr)
      CTRL:                         writable = 1'b1;
      CONFIG, TIMEOUT_CAL, TIMEOUT_LOCK, TIMEOUT_SEARCH, TIMEOUT_PHASE, PH_START:
                                    writable = 1'b1;
      TRIM, H1, SHIFT, CALFORCE, PH:
                                    writable = !busy;
      STATUS, TRAIN_TIME, RESULT_E, RESULT_O, ERRORS_E, ERRORS_O, PH_RESULT, EYE_0, EYE_1, EYE_2, EYE_3:
                                    writable = 1'b0;
      default:                      mapped = 1'b0;
    endcase
  end

  assign access  = psel && penable;
  assign write   = access && pwrite && mapped && writable;
  assign pready  = 1'b1;
  assign pslverr = access && (!mapped || (pwrite && !writable));

  assign write_data  = pwdata;
  assign trim_we     = write && paddr == TRIM;
  assign h1_we       = write && paddr == H1;
  assign shift_we    = write && paddr == SHIFT;
  assign calforce_we = write && paddr == CALFORCE;
  assign ph_we       = write && paddr == PH;

  // Training starts once after every reset release and again on each write of CTRL.START.
  assign start = booting || (write && paddr == CTRL && pwdata[0]);

  // CTRL.SCAN runs the eye scan when training is idle, and START takes precedence.
  assign scan_request = write && paddr == CTRL && pwdata[2] && !pwdata[0];

  // READ
  // Each eye register holds four points, a byte each, and reads zero until a scan has filled them.
  assign eye_bank = paddr[3:2];

  always_comb begin
    eye_read = '0;
    if (scan_done)
      for (int i = 0; i < 4; i++)
        eye_read[8 * i +: 7] = eye_points[7 * (4 * int'(eye_bank) + i) +: 7];
  end

  always_comb begin
    case (paddr)
      STATUS:         read_data = {15'b0, scan_done, phase, flags, cause, locked, train_fail, train_done, busy};
      TRAIN_TIME:     read_data = {16'b0, train_cycles};
      CONFIG:         read_data = {28'b0, settle_words};
      TRIM:           read_data = {3'b0, trim_ob, 3'b0, trim_oa, 3'b0, trim_eb, 3'b0, trim_ea};
      H1:             read_data = {19'b0, h1_o, 3'b0, h1_e};
      SHIFT:          read_data = {25'b0, shift};
      CALFORCE:       read_data = {27'b0, force_val_o, force_en_o, force_val_e, force_en_e, cal};
      RESULT_E:       read_data = {11'b0, range_high_e, 3'b0, range_low_e, 1'b0, final_shift_e};
      RESULT_O:       read_data = {11'b0, range_high_o, 3'b0, range_low_o, 1'b0, final_shift_o};
      ERRORS_E:       read_data = {8'b0, count_even};
      ERRORS_O:       read_data = {8'b0, count_odd};
      TIMEOUT_CAL:    read_data = {16'b0, timeout_cal};
      TIMEOUT_LOCK:   read_data = {16'b0, timeout_lock};
      TIMEOUT_SEARCH: read_data = {16'b0, timeout_search};
      TIMEOUT_PHASE:  read_data = {16'b0, timeout_phase};
      PH:             read_data = {25'b0, ph_target};
      PH_START:       read_data = {25'b0, ph_start};
      PH_RESULT:      read_data = {9'b0, edge_width, 1'b0, edge_high, 1'b0, edge_low};
      EYE_0, EYE_1, EYE_2, EYE_3:
                      read_data = eye_read;
      default:        read_data = '0;
    endcase
  end

  assign prdata = psel ? read_data : '0;

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      booting        <= 1'b1;
      settle_words   <= 4'd6;
      timeout_cal    <= 16'd2000;
      timeout_lock   <= 16'd1024;
      timeout_search <= 16'd2000;
      timeout_phase  <= 16'd1024;
      ph_start       <= '0;
    end else begin
      booting <= 1'b0;
      if (write)
        case (paddr)
          CONFIG:         settle_words   <= pwdata[3:0];
          TIMEOUT_CAL:    timeout_cal    <= pwdata[15:0];
          TIMEOUT_LOCK:   timeout_lock   <= pwdata[15:0];
          TIMEOUT_SEARCH: timeout_search <= pwdata[15:0];
          TIMEOUT_PHASE:  timeout_phase  <= pwdata[15:0];
          PH_START:       ph_start       <= pwdata[6:0];
          default: ;
        endcase
    end

  // ERROR COUNTERS
  // They count every checker error while locked and saturate, and clear on CTRL.CLEAR or a start.
  assign sum_even = {1'b0, count_even} + 25'(errors_even);
  assign sum_odd  = {1'b0, count_odd} + 25'(errors_odd);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count_even <= '0;
      count_odd  <= '0;
    end else if (start || (write && paddr == CTRL && pwdata[1])) begin
      count_even <= '0;
      count_odd  <= '0;
    end else begin
      count_even <= sum_even[24] ? COUNT_FULL : sum_even[23:0];
      count_odd  <= sum_odd[24] ? COUNT_FULL : sum_odd[23:0];
    end

endmodule
