// Lane logic top: 1:4 stage, training sequencer, CDR, PRBS checker, eye scan and registers
//
// Everything but the 1:4 stage runs on clk62, one word a clock. Register overrides and the eye
// scan sit in front of the sequencer's codes, and every analog code leaves through a register,
// so no mux glitch reaches a DAC. The PI weights come straight from the encoders' registers.
module rx_logic
  import rx_pkg::*;
#(
  parameter int unsigned TrimWords        = 64,
  parameter int unsigned FirstSettleWords = 8192,
  parameter int unsigned CodeSettleWords  = 1024,
  parameter int unsigned MeasWords        = 32,
  parameter int unsigned LockTimeoutWords = 65536,
  parameter int unsigned LockWindowWords  = 1024
) (
  input  logic        clk250_i,
  input  logic        clk62_i,
  input  logic        rst_ni,

  input  logic [7:0]  data8_i,
  input  logic [7:0]  err8_i,

  input  logic [7:0]  reg_addr_i,
  input  logic [31:0] reg_wdata_i,
  input  logic        reg_we_i,
  input  logic        reg_re_i,
  output logic [31:0] reg_rdata_o,

  output logic [31:0] word_data_o,
  output logic [31:0] word_err_o,

  output logic [3:0]  ctle_code_o,
  output logic [2:0]  vga_gain_o,
  output logic        mute_o,
  output logic [6:0]  thr_a_o,
  output logic [6:0]  thr_b_o,
  output logic [5:0]  trim_d0_o,
  output logic [5:0]  trim_d1_o,
  output logic [5:0]  trim_e0_o,
  output logic [5:0]  trim_e1_o,
  output logic [31:0] weight_d_o,
  output logic [31:0] weight_m_o,
  output logic [3:0]  quad_d_o,
  output logic [3:0]  quad_m_o
);

  localparam logic [3:0] CtleResetCode   = 4'd8;
  localparam logic [6:0] ThrAReset       = 7'd8;
  localparam int         FreqWidth       = 18;
  localparam int         EdgeSettleWords = 4;

  //////////////////////
  // Resets and words //
  //////////////////////

  logic rst250_n, rst62_n;

  rx_reset_sync u_reset250 (
    .clk_i  (clk250_i),
    .rst_ni,
    .rst_no (rst250_n)
  );

  rx_reset_sync u_reset62 (
    .clk_i  (clk62_i),
    .rst_ni,
    .rst_no (rst62_n)
  );

  logic [31:0] word_data, word_err;

  rx_deser u_deser (
    .clk250_i,
    .rst250_ni   (rst250_n),
    .clk62_i,
    .rst62_ni    (rst62_n),
    .data8_i,
    .err8_i,
    .word_data_o (word_data),
    .word_err_o  (word_err)
  );

  assign word_data_o = word_data;
  assign word_err_o  = word_err;

  //////////////////////
  // Registers        //
  //////////////////////

  logic        train_start, scan_start, scan_abort, scan_ack, check_clear, check_enable, prbs31;
  logic        cdr_mm;
  logic [2:0]  vga_gain;
  logic        ovr_ctle, ovr_thr_a, ovr_thr_b, ovr_trim, ovr_pi_d, ovr_pi_m;
  logic [3:0]  ovr_ctle_code;
  logic [6:0]  ovr_thr_a_code, ovr_thr_b_code, ovr_offset, ovr_pi_code;
  logic [23:0] ovr_trim_codes;
  logic [6:0]  scan_offset_start, scan_offset_stop, scan_thr_start, scan_thr_stop, scan_thr_step;
  logic [5:0]  scan_offset_step;
  logic [15:0] scan_words;

  //////////////////////
  // Sequencer        //
  //////////////////////

  logic        seq_mute, seq_freeze, seq_track, seq_lock_restart, seq_edge, seq_coast;
  logic [3:0]  seq_ctle, seq_state, timeout_state;
  logic [6:0]  seq_thr_b, seq_offset;
  logic [5:0]  seq_trim_d0, seq_trim_d1, seq_trim_e0, seq_trim_e1;
  logic        seq_busy, seq_done, trim_fail, search_fail, lock_timeout, step_timeout;
  logic [1:0]  trim_slicer;
  logic [95:0] scores, eyes;
  logic        offset_reached, cdr_locked;

  rx_sequencer #(
    .TrimWords        (TrimWords),
    .FirstSettleWords (FirstSettleWords),
    .CodeSettleWords  (CodeSettleWords),
    .MeasWords        (MeasWords),
    .LockTimeoutWords (LockTimeoutWords),
    .CtleResetCode    (CtleResetCode)
  ) u_sequencer (
    .clk_i            (clk62_i),
    .rst_ni           (rst62_n),
    .start_i          (train_start),
    .word_data_i      (word_data),
    .word_err_i       (word_err),
    .offset_reached_i (offset_reached),
    .cdr_locked_i     (cdr_locked),
    .mute_o           (seq_mute),
    .cdr_freeze_o     (seq_freeze),
    .cdr_track_o      (seq_track),
    .lock_restart_o   (seq_lock_restart),
    .edge_o           (seq_edge),
    .coast_o          (seq_coast),
    .ctle_o           (seq_ctle),
    .thr_b_o          (seq_thr_b),
    .offset_o         (seq_offset),
    .trim_d0_o        (seq_trim_d0),
    .trim_d1_o        (seq_trim_d1),
    .trim_e0_o        (seq_trim_e0),
    .trim_e1_o        (seq_trim_e1),
    .state_o          (seq_state),
    .busy_o           (seq_busy),
    .done_o           (seq_done),
    .trim_fail_o      (trim_fail),
    .trim_slicer_o    (trim_slicer),
    .search_fail_o    (search_fail),
    .lock_timeout_o   (lock_timeout),
    .step_timeout_o   (step_timeout),
    .timeout_state_o  (timeout_state),
    .scores_o         (scores),
    .eyes_o           (eyes)
  );

  //////////////////////
  // dLev and CDR     //
  //////////////////////

  logic [6:0] dlev_thr;

  dlev_loop #(
    .ThrReset (ThrAReset)
  ) u_dlev (
    .clk_i       (clk62_i),
    .rst_ni      (rst62_n),
    .enable_i    (!seq_mute && !ovr_thr_a),
    .word_data_i (word_data),
    .word_err_i  (word_err),
    .thr_o       (dlev_thr)
  );

  logic signed [1:0]           vote, mm_vote, edge_vote;
  logic [2:0][6:0]             cdr_targets;
  logic [1:0]                  cdr_pick, step_d;
  logic [6:0]                  code_d, code_m;
  logic [22:0]                 cdr_phase;
  logic signed [FreqWidth-1:0] cdr_freq;
  logic                        freq_sat, lead_sat;

  mm_detector u_detector (
    .word_data_i (word_data),
    .word_err_i  (word_err),
    .vote_o      (mm_vote)
  );

  edge_detector u_edge_detector (
    .word_data_i (word_data),
    .word_err_i  (word_err),
    .vote_o      (edge_vote)
  );

  // The edge vote needs the monitor at its trained place, and it counts only after the monitor
  // has sat there for EdgeSettleWords, so the words still in flight from its old place do not
  // vote. While the search or the eye scan has the monitor elsewhere the loop coasts on its
  // integral word. Mueller-Muller votes while the monitor slews to its place and whenever the
  // override registers hold the monitor. In mission mode the control register can hand the vote
  // back to Mueller-Muller, which frees the monitor for the eye scan at the data phase.
  logic                       scan_active, scan_borrow;
  logic                       mm_mission, edge_wanted, edge_place, edge_ready, coast;
  logic [EdgeSettleWords-1:0] edge_history_q;

  assign mm_mission  = cdr_mm && (seq_state == SeqMission);
  assign edge_wanted = seq_edge && !mm_mission && !ovr_pi_m && !ovr_thr_b;
  assign edge_place  = edge_wanted && !scan_borrow && offset_reached;
  assign edge_ready  = edge_place && (&edge_history_q);

  assign coast = seq_coast || (edge_wanted && scan_active && !edge_ready);

  always_comb begin
    if (coast) begin
      vote = 2'sd0;
    end else if (edge_ready) begin
      vote = edge_vote;
    end else begin
      vote = mm_vote;
    end
  end

  always_ff @(posedge clk62_i or negedge rst62_n) begin
    if (!rst62_n) begin
      edge_history_q <= '0;
    end else begin
      edge_history_q <= {edge_history_q[EdgeSettleWords-2:0], edge_place};
    end
  end

  cdr_loop #(
    .FracBits  (16),
    .FreqWidth (FreqWidth)
  ) u_cdr (
    .clk_i         (clk62_i),
    .rst_ni        (rst62_n),
    .vote_i        (vote),
    .freeze_i      (seq_freeze),
    .track_i       (seq_track),
    .manual_i      (ovr_pi_d),
    .manual_code_i (ovr_pi_code),
    .code_i        (code_d),
    .targets_o     (cdr_targets),
    .pick_o        (cdr_pick),
    .phase_o       (cdr_phase),
    .freq_o        (cdr_freq),
    .freq_sat_o    (freq_sat),
    .lead_sat_o    (lead_sat)
  );

  cdr_lock #(
    .WindowWords (LockWindowWords),
    .FreqWidth   (FreqWidth)
  ) u_lock (
    .clk_i      (clk62_i),
    .rst_ni     (rst62_n),
    .restart_i  (seq_lock_restart || seq_freeze || ovr_pi_d),
    .hold_i     (coast),
    .vote_i     (vote),
    .freq_i     (cdr_freq),
    .freq_sat_i (freq_sat),
    .lead_sat_i (lead_sat),
    .locked_o   (cdr_locked)
  );

  //////////////////////
  // Phase encoders   //
  //////////////////////

  logic [6:0] scan_offset, scan_thr, monitor_offset;

  assign monitor_offset = ovr_pi_m    ? ovr_offset  :
                          scan_borrow ? scan_offset :
                          mm_mission  ? '0          : seq_offset;

  pi_encoder u_pi_data (
    .clk_i     (clk62_i),
    .rst_ni    (rst62_n),
    .targets_i (cdr_targets),
    .select_i  (cdr_pick),
    .code_o    (code_d),
    .step_o    (step_d),
    .weight_o  (weight_d_o),
    .quad_o    (quad_d_o)
  );

  // The monitor aims at the data PI's new code plus the offset, so both move on the same edge
  // and the offset holds while the CDR tracks.
  logic [2:0][6:0] monitor_targets;
  logic [6:0]      monitor_base;
  logic [1:0]      step_m_unused;

  assign monitor_base    = code_d + monitor_offset;
  assign monitor_targets = {monitor_base + 7'd1, monitor_base, monitor_base - 7'd1};

  pi_encoder u_pi_monitor (
    .clk_i     (clk62_i),
    .rst_ni    (rst62_n),
    .targets_i (monitor_targets),
    .select_i  (step_d),
    .code_o    (code_m),
    .step_o    (step_m_unused),
    .weight_o  (weight_m_o),
    .quad_o    (quad_m_o)
  );

  assign offset_reached = ((code_m - code_d) == monitor_offset);

  //////////////////////
  // Eye scan         //
  //////////////////////

  logic       scan_ready, scan_done, scan_refused;
  logic [23:0] scan_count;

  eye_scan u_scan (
    .clk_i            (clk62_i),
    .rst_ni           (rst62_n),
    .start_i          (scan_start),
    .abort_i          (scan_abort || train_start),
    .allowed_i        (!seq_busy),
    .offset_start_i   (scan_offset_start),
    .offset_stop_i    (scan_offset_stop),
    .offset_step_i    (scan_offset_step),
    .thr_start_i      (scan_thr_start),
    .thr_stop_i       (scan_thr_stop),
    .thr_step_i       (scan_thr_step),
    .words_i          (scan_words),
    .word_data_i      (word_data),
    .word_err_i       (word_err),
    .offset_reached_i (offset_reached),
    .edge_wanted_i    (edge_wanted),
    .edge_ready_i     (edge_ready),
    .ack_i            (scan_ack),
    .active_o         (scan_active),
    .borrow_o         (scan_borrow),
    .offset_o         (scan_offset),
    .thr_o            (scan_thr),
    .ready_o          (scan_ready),
    .done_o           (scan_done),
    .refused_o        (scan_refused),
    .count_o          (scan_count)
  );

  //////////////////////
  // PRBS checker     //
  //////////////////////

  logic        check_aligned;
  logic [31:0] check_errors;
  logic [47:0] check_bits;
  logic [7:0]  check_losses;

  prbs_check u_check (
    .clk_i     (clk62_i),
    .rst_ni    (rst62_n),
    .enable_i  (check_enable),
    .clear_i   (check_clear),
    .prbs31_i  (prbs31),
    .word_i    (word_data),
    .aligned_o (check_aligned),
    .errors_o  (check_errors),
    .bits_o    (check_bits),
    .losses_o  (check_losses)
  );

  //////////////////////
  // Analog codes     //
  //////////////////////

  logic [3:0]  ctle_q;
  logic [2:0]  vga_q;
  logic        mute_q;
  logic [6:0]  thr_a_q, thr_b_q;
  logic [23:0] trims_q;

  always_ff @(posedge clk62_i or negedge rst62_n) begin
    if (!rst62_n) begin
      ctle_q  <= CtleResetCode;
      vga_q   <= '0;
      mute_q  <= 1'b0;
      thr_a_q <= ThrAReset;
      thr_b_q <= '0;
      trims_q <= '0;
    end else begin
      ctle_q  <= ovr_ctle ? ovr_ctle_code : seq_ctle;
      vga_q   <= (vga_gain > 3'd6) ? 3'd6 : vga_gain;
      mute_q  <= seq_mute;
      thr_a_q <= ovr_thr_a ? ovr_thr_a_code : seq_mute ? 7'd0 : dlev_thr;
      thr_b_q <= ovr_thr_b ? ovr_thr_b_code : scan_borrow ? scan_thr : seq_thr_b;
      trims_q <= ovr_trim ? ovr_trim_codes :
                            {seq_trim_e1, seq_trim_e0, seq_trim_d1, seq_trim_d0};
    end
  end

  assign ctle_code_o = ctle_q;
  assign vga_gain_o  = vga_q;
  assign mute_o      = mute_q;
  assign thr_a_o     = thr_a_q;
  assign thr_b_o     = thr_b_q;
  assign trim_d0_o   = trims_q[5:0];
  assign trim_d1_o   = trims_q[11:6];
  assign trim_e0_o   = trims_q[17:12];
  assign trim_e1_o   = trims_q[23:18];

  rx_regs u_regs (
    .clk_i               (clk62_i),
    .rst_ni              (rst62_n),
    .reg_addr_i,
    .reg_wdata_i,
    .reg_we_i,
    .reg_re_i,
    .reg_rdata_o,
    .train_start_o       (train_start),
    .scan_start_o        (scan_start),
    .scan_abort_o        (scan_abort),
    .scan_ack_o          (scan_ack),
    .check_clear_o       (check_clear),
    .check_enable_o      (check_enable),
    .prbs31_o            (prbs31),
    .cdr_mm_o            (cdr_mm),
    .vga_gain_o          (vga_gain),
    .ovr_ctle_o          (ovr_ctle),
    .ovr_thr_a_o         (ovr_thr_a),
    .ovr_thr_b_o         (ovr_thr_b),
    .ovr_trim_o          (ovr_trim),
    .ovr_pi_d_o          (ovr_pi_d),
    .ovr_pi_m_o          (ovr_pi_m),
    .ovr_ctle_code_o     (ovr_ctle_code),
    .ovr_thr_a_code_o    (ovr_thr_a_code),
    .ovr_thr_b_code_o    (ovr_thr_b_code),
    .ovr_offset_o        (ovr_offset),
    .ovr_trim_codes_o    (ovr_trim_codes),
    .ovr_pi_code_o       (ovr_pi_code),
    .scan_offset_start_o (scan_offset_start),
    .scan_offset_stop_o  (scan_offset_stop),
    .scan_offset_step_o  (scan_offset_step),
    .scan_thr_start_o    (scan_thr_start),
    .scan_thr_stop_o     (scan_thr_stop),
    .scan_thr_step_o     (scan_thr_step),
    .scan_words_o        (scan_words),
    .seq_state_i         (seq_state),
    .seq_busy_i          (seq_busy),
    .seq_done_i          (seq_done),
    .cdr_locked_i        (cdr_locked),
    .trim_fail_i         (trim_fail),
    .trim_slicer_i       (trim_slicer),
    .search_fail_i       (search_fail),
    .lock_timeout_i      (lock_timeout),
    .step_timeout_i      (step_timeout),
    .timeout_state_i     (timeout_state),
    .check_aligned_i     (check_aligned),
    .check_errors_i      (check_errors),
    .check_bits_i        (check_bits),
    .check_losses_i      (check_losses),
    .scan_active_i       (scan_active),
    .scan_ready_i        (scan_ready),
    .scan_done_i         (scan_done),
    .scan_refused_i      (scan_refused),
    .scan_offset_i       (scan_offset),
    .scan_thr_i          (scan_thr),
    .scan_count_i        (scan_count),
    .ctle_i              (ctle_q),
    .vga_i               (vga_q),
    .mute_i              (mute_q),
    .thr_a_i             (thr_a_q),
    .thr_b_i             (thr_b_q),
    .trims_i             (trims_q),
    .pi_code_d_i         (code_d),
    .pi_code_m_i         (code_m),
    .cdr_freq_i          (cdr_freq),
    .cdr_phase_i         (cdr_phase),
    .scores_i            (scores),
    .eyes_i              (eyes)
  );

endmodule
