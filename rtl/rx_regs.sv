// Register block on the word clock; the map is in the logic chapter of the datasheet
module rx_regs
  import rx_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic [7:0]  reg_addr_i,
  input  logic [31:0] reg_wdata_i,
  input  logic        reg_we_i,
  input  logic        reg_re_i,
  output logic [31:0] reg_rdata_o,

  // control
  output logic        train_start_o,
  output logic        scan_start_o,
  output logic        scan_abort_o,
  output logic        scan_ack_o,
  output logic        check_clear_o,
  output logic        check_enable_o,
  output logic        prbs31_o,
  output logic        cdr_mm_o,
  output logic [2:0]  vga_gain_o,
  output logic        ovr_ctle_o,
  output logic        ovr_thr_a_o,
  output logic        ovr_thr_b_o,
  output logic        ovr_trim_o,
  output logic        ovr_pi_d_o,
  output logic        ovr_pi_m_o,
  output logic [3:0]  ovr_ctle_code_o,
  output logic [6:0]  ovr_thr_a_code_o,
  output logic [6:0]  ovr_thr_b_code_o,
  output logic [6:0]  ovr_offset_o,
  output logic [23:0] ovr_trim_codes_o,
  output logic [6:0]  ovr_pi_code_o,
  output logic [6:0]  scan_offset_start_o,
  output logic [6:0]  scan_offset_stop_o,
  output logic [5:0]  scan_offset_step_o,
  output logic [6:0]  scan_thr_start_o,
  output logic [6:0]  scan_thr_stop_o,
  output logic [6:0]  scan_thr_step_o,
  output logic [15:0] scan_words_o,

  // status
  input  logic [3:0]  seq_state_i,
  input  logic        seq_busy_i,
  input  logic        seq_done_i,
  input  logic        cdr_locked_i,
  input  logic        trim_fail_i,
  input  logic [1:0]  trim_slicer_i,
  input  logic        search_fail_i,
  input  logic        lock_timeout_i,
  input  logic        step_timeout_i,
  input  logic [3:0]  timeout_state_i,
  input  logic        check_aligned_i,
  input  logic [31:0] check_errors_i,
  input  logic [47:0] check_bits_i,
  input  logic [7:0]  check_losses_i,
  input  logic        scan_active_i,
  input  logic        scan_ready_i,
  input  logic        scan_done_i,
  input  logic        scan_refused_i,
  input  logic [6:0]  scan_offset_i,
  input  logic [6:0]  scan_thr_i,
  input  logic [23:0] scan_count_i,

  // codes at the ports
  input  logic [3:0]  ctle_i,
  input  logic [2:0]  vga_i,
  input  logic        mute_i,
  input  logic [6:0]  thr_a_i,
  input  logic [6:0]  thr_b_i,
  input  logic [23:0] trims_i,
  input  logic [6:0]  pi_code_d_i,
  input  logic [6:0]  pi_code_m_i,
  input  logic [17:0] cdr_freq_i,
  input  logic [22:0] cdr_phase_i,
  input  logic [95:0] scores_i,
  input  logic [95:0] eyes_i
);

  logic [31:0] control_q;
  logic [31:0] ovr_codes_q, ovr_trim_q, ovr_pi_q;
  logic [31:0] scan_offset_q, scan_thr_q, scan_words_q;
  logic [47:0] bits_shadow_q;
  logic        train_start_q, scan_start_q, scan_abort_q, check_clear_q;
  logic [31:0] rdata_q;

  // Writable bits of each register; the pulse bits of the control register are not stored.
  localparam logic [31:0] ControlMask    = 32'h003f_0770;
  localparam logic [31:0] OvrCodesMask   = 32'h7f7f_7f0f;
  localparam logic [31:0] OvrTrimMask    = 32'h3f3f_3f3f;
  localparam logic [31:0] OvrPiMask      = 32'h0000_007f;
  localparam logic [31:0] ScanOffsetMask = 32'h003f_7f7f;
  localparam logic [31:0] ScanThrMask    = 32'h007f_7f7f;
  localparam logic [31:0] ScanWordsMask  = 32'h0000_ffff;

  // reset values: checker on for PRBS7, scan of +-32 codes by 4 and the whole threshold range
  // by 8 at 256 words a point
  localparam logic [31:0] ControlReset    = 32'h0000_0010;
  localparam logic [31:0] ScanOffsetReset = 32'h0004_2060;
  localparam logic [31:0] ScanThrReset    = 32'h0008_3f40;
  localparam logic [31:0] ScanWordsReset  = 32'h0000_0100;

  logic write_control;

  assign write_control = reg_we_i && (reg_addr_i == RegControl);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      control_q     <= ControlReset;
      ovr_codes_q   <= '0;
      ovr_trim_q    <= '0;
      ovr_pi_q      <= '0;
      scan_offset_q <= ScanOffsetReset;
      scan_thr_q    <= ScanThrReset;
      scan_words_q  <= ScanWordsReset;
    end else if (reg_we_i) begin
      unique case (reg_addr_i)
        RegControl:    control_q     <= reg_wdata_i & ControlMask;
        RegOvrCodes:   ovr_codes_q   <= reg_wdata_i & OvrCodesMask;
        RegOvrTrim:    ovr_trim_q    <= reg_wdata_i & OvrTrimMask;
        RegOvrPi:      ovr_pi_q      <= reg_wdata_i & OvrPiMask;
        RegScanOffset: scan_offset_q <= reg_wdata_i & ScanOffsetMask;
        RegScanThr:    scan_thr_q    <= reg_wdata_i & ScanThrMask;
        RegScanWords:  scan_words_q  <= reg_wdata_i & ScanWordsMask;
        default: ;
      endcase
    end
  end

  // command pulses, one word clock long
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      train_start_q <= 1'b0;
      scan_start_q  <= 1'b0;
      scan_abort_q  <= 1'b0;
      check_clear_q <= 1'b0;
    end else begin
      train_start_q <= write_control && reg_wdata_i[0];
      scan_start_q  <= write_control && reg_wdata_i[1];
      scan_abort_q  <= write_control && reg_wdata_i[2];
      check_clear_q <= write_control && reg_wdata_i[3];
    end
  end

  // Reading the error count freezes the bit count beside it, so the pair is read consistently.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      bits_shadow_q <= '0;
    end else if (reg_re_i && (reg_addr_i == RegCheckErrors)) begin
      bits_shadow_q <= check_bits_i;
    end
  end

  // read data
  logic [31:0] status, rdata;

  // four 6-bit fields, one to a byte
  function automatic logic [31:0] bytes_of_six(input logic [23:0] fields);
    return {2'b0, fields[23:18], 2'b0, fields[17:12], 2'b0, fields[11:6], 2'b0, fields[5:0]};
  endfunction

  assign status = {10'b0, scan_active_i, check_aligned_i, timeout_state_i, 2'b0,
                   step_timeout_i, lock_timeout_i, search_fail_i, trim_slicer_i, trim_fail_i,
                   trim_fail_i | search_fail_i | lock_timeout_i | step_timeout_i,
                   cdr_locked_i, seq_done_i, seq_busy_i, seq_state_i};

  // Every register lies below 0x40, so the case decodes the low six address bits and the top two
  // only gate the word.
  always_comb begin
    rdata = '0;
    if (reg_addr_i[7:6] == 2'b00) begin
      unique case (reg_addr_i[5:0])
        RegId[5:0]:                 rdata = LogicId;
        RegControl[5:0]:            rdata = control_q;
        RegStatus[5:0]:             rdata = status;
        RegOvrCodes[5:0]:           rdata = ovr_codes_q;
        RegOvrTrim[5:0]:            rdata = ovr_trim_q;
        RegOvrPi[5:0]:              rdata = ovr_pi_q;
        RegCodes[5:0]:              rdata = {9'b0, thr_b_i, 1'b0, thr_a_i, mute_i, vga_i, ctle_i};
        RegTrims[5:0]:              rdata = bytes_of_six(trims_i);
        RegPi[5:0]:                 rdata = {17'b0, pi_code_m_i, 1'b0, pi_code_d_i};
        RegCdrFreq[5:0]:            rdata = {{14{cdr_freq_i[17]}}, cdr_freq_i};
        RegCdrPhase[5:0]:           rdata = {9'b0, cdr_phase_i};
        RegCheckErrors[5:0]:        rdata = check_errors_i;
        RegCheckBitsLo[5:0]:        rdata = bits_shadow_q[31:0];
        RegCheckBitsHi[5:0]:        rdata = {16'b0, bits_shadow_q[47:32]};
        RegCheckStatus[5:0]:        rdata = {16'b0, check_losses_i, 7'b0, check_aligned_i};
        RegScanOffset[5:0]:         rdata = scan_offset_q;
        RegScanThr[5:0]:            rdata = scan_thr_q;
        RegScanWords[5:0]:          rdata = scan_words_q;
        RegScanPoint[5:0]:          rdata = {12'b0, scan_refused_i, scan_done_i, scan_active_i,
                                             scan_ready_i, 1'b0, scan_thr_i, 1'b0, scan_offset_i};
        RegScanCount[5:0]:          rdata = {scan_ready_i, 7'b0, scan_count_i};
        RegSearchScore[5:0]:        rdata = bytes_of_six(scores_i[23:0]);
        RegSearchScore[5:0] + 6'd1: rdata = bytes_of_six(scores_i[47:24]);
        RegSearchScore[5:0] + 6'd2: rdata = bytes_of_six(scores_i[71:48]);
        RegSearchScore[5:0] + 6'd3: rdata = bytes_of_six(scores_i[95:72]);
        RegSearchEye[5:0]:          rdata = bytes_of_six(eyes_i[23:0]);
        RegSearchEye[5:0] + 6'd1:   rdata = bytes_of_six(eyes_i[47:24]);
        RegSearchEye[5:0] + 6'd2:   rdata = bytes_of_six(eyes_i[71:48]);
        RegSearchEye[5:0] + 6'd3:   rdata = bytes_of_six(eyes_i[95:72]);
        default:                    rdata = '0;
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rdata_q <= '0;
    end else if (reg_re_i) begin
      rdata_q <= rdata;
    end
  end

  assign reg_rdata_o = rdata_q;

  // fields
  assign train_start_o       = train_start_q;
  assign scan_start_o        = scan_start_q;
  assign scan_abort_o        = scan_abort_q;
  // The acknowledge leaves the point on the same edge that captures its count, so a read of
  // the point register right after it never shows the old ready flag.
  assign scan_ack_o          = reg_re_i && (reg_addr_i == RegScanCount) && scan_ready_i;
  assign check_clear_o       = check_clear_q;
  assign check_enable_o      = control_q[4];
  assign prbs31_o            = control_q[5];
  assign cdr_mm_o            = control_q[6];
  assign vga_gain_o          = control_q[10:8];
  assign ovr_ctle_o          = control_q[16];
  assign ovr_thr_a_o         = control_q[17];
  assign ovr_thr_b_o         = control_q[18];
  assign ovr_trim_o          = control_q[19];
  assign ovr_pi_d_o          = control_q[20];
  assign ovr_pi_m_o          = control_q[21];
  assign ovr_ctle_code_o     = ovr_codes_q[3:0];
  assign ovr_thr_a_code_o    = ovr_codes_q[14:8];
  assign ovr_thr_b_code_o    = ovr_codes_q[22:16];
  assign ovr_offset_o        = ovr_codes_q[30:24];
  assign ovr_trim_codes_o    = {ovr_trim_q[29:24], ovr_trim_q[21:16], ovr_trim_q[13:8],
                                ovr_trim_q[5:0]};
  assign ovr_pi_code_o       = ovr_pi_q[6:0];
  assign scan_offset_start_o = scan_offset_q[6:0];
  assign scan_offset_stop_o  = scan_offset_q[14:8];
  assign scan_offset_step_o  = scan_offset_q[21:16];
  assign scan_thr_start_o    = scan_thr_q[6:0];
  assign scan_thr_stop_o     = scan_thr_q[14:8];
  assign scan_thr_step_o     = scan_thr_q[22:16];
  assign scan_words_o        = scan_words_q[15:0];

endmodule
