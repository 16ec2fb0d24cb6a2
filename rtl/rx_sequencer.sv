// Training sequencer: offset trim, CTLE step search, trim at the chosen code, CDR lock
//
// Every step counts the sequencer's own slicer statistics over whole words: ones per slicer
// while muted, and the monitor against data slicer 0 during the search. The trim walks every
// slicer's code until its ones cross one half. The search lets the CDR settle on the edge
// detector at each CTLE code, then has it coast while the monitor measures the inner eye with
// threshold B and finds both sides at threshold 0 by bisection, alternating between the sides so
// that a drift of the coasting phase largely cancels in their sum. The code with the widest sum of
// the two sides wins, and a run of equal best scores resolves to its middle. Every step has a
// time-out, a failure leaves its cause in the status, and training always ends in mission mode.
module rx_sequencer
  import rx_pkg::*;
#(
  parameter int unsigned TrimWords        = 64,
  parameter int unsigned TrimSettleWords  = 4,
  parameter int unsigned TrimTimeoutWords = 8192,
  parameter int unsigned FirstSettleWords = 8192,
  parameter int unsigned CodeSettleWords  = 1024,
  parameter int unsigned MeasWords        = 32,
  parameter int unsigned MeasSettleWords  = 4,
  parameter int unsigned HeightLimit      = 2,
  parameter int unsigned WidthLimit       = 2,
  parameter int unsigned CodeTimeoutWords = 32768,
  parameter int unsigned LockTimeoutWords = 65536,
  parameter logic [3:0]  CtleResetCode    = 4'd8
) (
  input  logic          clk_i,
  input  logic          rst_ni,
  input  logic          start_i,
  input  logic [31:0]   word_data_i,
  input  logic [31:0]   word_err_i,
  input  logic          offset_reached_i,
  input  logic          cdr_locked_i,

  output logic          mute_o,
  output logic          cdr_freeze_o,
  output logic          cdr_track_o,
  output logic          lock_restart_o,
  output logic          edge_o,
  output logic          coast_o,
  output logic [3:0]    ctle_o,
  output logic [6:0]    thr_b_o,
  output logic [6:0]    offset_o,
  output logic [5:0]    trim_d0_o,
  output logic [5:0]    trim_d1_o,
  output logic [5:0]    trim_e0_o,
  output logic [5:0]    trim_e1_o,

  output logic [3:0]    state_o,
  output logic          busy_o,
  output logic          done_o,
  output logic          trim_fail_o,
  output logic [1:0]    trim_slicer_o,
  output logic          search_fail_o,
  output logic          lock_timeout_o,
  output logic          step_timeout_o,
  output logic [3:0]    timeout_state_o,
  output logic [16*6-1:0] scores_o,
  output logic [16*6-1:0] eyes_o
);

  localparam int MaxWords   = (TrimWords > MeasWords) ? TrimWords : MeasWords;
  localparam int CountWidth = $clog2(16 * MaxWords + 1);

  // The measurement counter stops at its end, and the step counter saturates above the longest
  // wait it is compared with.
  localparam int TrimEnd   = TrimSettleWords + TrimWords;
  localparam int MeasEnd   = MeasSettleWords + MeasWords;
  localparam int MeasWidth = $clog2(((TrimEnd > MeasEnd) ? TrimEnd : MeasEnd) + 1);
  localparam int TrimStepWait = (TrimTimeoutWords > LockTimeoutWords) ? TrimTimeoutWords :
                                                                        LockTimeoutWords;
  localparam int SettleWait   = (FirstSettleWords > CodeSettleWords) ? FirstSettleWords :
                                                                       CodeSettleWords;
  localparam int CodeStepWait = (SettleWait > CodeTimeoutWords) ? SettleWait : CodeTimeoutWords;
  localparam int StepWidth    = $clog2(((TrimStepWait > CodeStepWait) ? TrimStepWait :
                                                                        CodeStepWait) + 1);

  // Threshold B and the side bisection only ask whether a count passed its limit, so these two
  // counts stop one above it.
  localparam int BelowWidth    = $clog2(HeightLimit + 2);
  localparam int DisagreeWidth = $clog2(WidthLimit + 2);
  localparam int SumWidth      = ((BelowWidth > DisagreeWidth) ? BelowWidth : DisagreeWidth) + 6;
  localparam logic [SumWidth-1:0] BelowFull    = SumWidth'(HeightLimit + 1);
  localparam logic [SumWidth-1:0] DisagreeFull = SumWidth'(WidthLimit + 1);

  localparam logic [CountWidth-1:0] TrimHalf  = CountWidth'(TrimWords * 8);
  localparam logic [5:0]            TrimMin   = 6'b100000;
  localparam logic [5:0]            TrimMax   = 6'b011111;
  localparam logic [5:0]            SideOpen  = 6'd0;
  localparam logic [5:0]            SideShut  = 6'd33;

  seq_state_e state_q, state_d;

  // codes
  logic [3:0]       ctle_q, ctle_d;
  logic [6:0]       thr_b_q, thr_b_d;
  logic [6:0]       offset_q, offset_d;
  logic [3:0][5:0]  trim_q, trim_d;

  // trim walk, one lane per slicer (d0, d1, e0, e1)
  logic [3:0]                 trim_done_q, trim_done_d;
  logic [3:0]                 trim_first_q, trim_first_d;
  logic [3:0]                 trim_high_q, trim_high_d;
  logic [3:0][CountWidth-1:0] trim_prev_q, trim_prev_d;

  // search
  logic [5:0]       right_open_q, right_open_d, right_shut_q, right_shut_d;
  logic [5:0]       left_open_q, left_open_d, left_shut_q, left_shut_d;
  logic [15:0][5:0] score_q, score_d;
  logic [15:0][5:0] eye_q, eye_d;
  logic [3:0]       pick_q, pick_d;
  logic [5:0]       best_value_q, best_value_d, run_value_q, run_value_d;
  logic [3:0]       best_start_q, best_start_d, run_start_q, run_start_d;
  logic [4:0]       best_length_q, best_length_d, run_length_q, run_length_d;

  // status
  logic       done_q, done_d;
  logic       trim_fail_q, trim_fail_d;
  logic [1:0] trim_slicer_q, trim_slicer_d;
  logic       search_fail_q, search_fail_d;
  logic       lock_timeout_q, lock_timeout_d;
  logic       step_timeout_q, step_timeout_d;
  logic [3:0] timeout_state_q, timeout_state_d;

  // word counters
  logic [StepWidth-1:0]       step_words_q;
  logic                       step_restart;
  logic [MeasWidth-1:0]       meas_words_q;
  logic                       meas_restart;
  logic [3:0][CountWidth-1:0] ones_q;
  logic [BelowWidth-1:0]      below_q;
  logic [DisagreeWidth-1:0]   disagree_q;

  //////////////////////
  // Word statistics  //
  //////////////////////

  logic                 trimming;
  logic [MeasWidth-1:0] meas_settle, meas_end;
  logic                 meas_counting, meas_done;
  logic [3:0][4:0]      word_ones;
  logic [4:0]           word_below, word_disagree;
  logic [SumWidth-1:0]  below_sum, disagree_sum;

  assign trimming    = (state_q == SeqTrim) || (state_q == SeqRetrim);
  assign meas_settle = trimming ? MeasWidth'(TrimSettleWords) : MeasWidth'(MeasSettleWords);
  assign meas_end    = trimming ? MeasWidth'(TrimSettleWords + TrimWords) :
                                  MeasWidth'(MeasSettleWords + MeasWords);
  assign meas_counting = (meas_words_q >= meas_settle) && (meas_words_q < meas_end);
  assign meas_done     = (meas_words_q == meas_end);

  assign word_ones[0]  = popcount16(even_bits(word_data_i));
  assign word_ones[1]  = popcount16(odd_bits(word_data_i));
  assign word_ones[2]  = popcount16(even_bits(word_err_i));
  assign word_ones[3]  = popcount16(odd_bits(word_err_i));
  assign word_below    = popcount16(even_bits(word_data_i) & ~even_bits(word_err_i));
  assign word_disagree = popcount16(even_bits(word_data_i) ^ even_bits(word_err_i));
  assign below_sum     = SumWidth'(below_q) + SumWidth'(word_below);
  assign disagree_sum  = SumWidth'(disagree_q) + SumWidth'(word_disagree);

  // The monitor must sit at its offset before a word counts, so a moving offset restarts the
  // measurement until the monitor PI has slewed there.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      meas_words_q <= '0;
      ones_q       <= '0;
      below_q      <= '0;
      disagree_q   <= '0;
    end else if (meas_restart || !offset_reached_i) begin
      meas_words_q <= '0;
      ones_q       <= '0;
      below_q      <= '0;
      disagree_q   <= '0;
    end else begin
      if (!meas_done) begin
        meas_words_q <= meas_words_q + 1'b1;
      end
      if (meas_counting) begin
        for (int s = 0; s < 4; s++) begin
          ones_q[s] <= ones_q[s] + CountWidth'(word_ones[s]);
        end
        below_q    <= BelowWidth'((below_sum > BelowFull) ? BelowFull : below_sum);
        disagree_q <= DisagreeWidth'((disagree_sum > DisagreeFull) ? DisagreeFull : disagree_sum);
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      step_words_q <= '0;
    end else if (step_restart) begin
      step_words_q <= '0;
    end else if (step_words_q != '1) begin
      step_words_q <= step_words_q + 1'b1;
    end
  end

  //////////////////////
  // Trim walk        //
  //////////////////////

  // One round's verdict for every slicer, applied when a trim measurement ends.
  logic [3:0][5:0]            walk_trim, walk_toward;
  logic [3:0]                 walk_done, walk_first, walk_high, walk_fail;
  logic [3:0][CountWidth-1:0] walk_prev;
  logic [3:0][CountWidth:0]   pair_sum;
  logic [3:0]                 trim_high, trim_at_limit, step_back;

  // After a crossing the two counts lie on either side of one half, so the previous code was the
  // nearer one when the two counts sum past twice the half on the current side.
  always_comb begin
    for (int s = 0; s < 4; s++) begin
      trim_high[s]     = ones_q[s] > TrimHalf;
      pair_sum[s]      = {1'b0, ones_q[s]} + {1'b0, trim_prev_q[s]};
      step_back[s]     = trim_high[s] ? (pair_sum[s] > {TrimHalf, 1'b0}) :
                                        (pair_sum[s] < {TrimHalf, 1'b0});
      trim_at_limit[s] = trim_high[s] ? (trim_q[s] == TrimMin) : (trim_q[s] == TrimMax);
      walk_toward[s]   = trim_high[s] ? trim_q[s] - 6'd1 : trim_q[s] + 6'd1;
    end
  end

  always_comb begin
    for (int s = 0; s < 4; s++) begin
      walk_trim[s]  = trim_q[s];
      walk_done[s]  = trim_done_q[s];
      walk_first[s] = trim_first_q[s];
      walk_high[s]  = trim_high_q[s];
      walk_prev[s]  = trim_prev_q[s];
      walk_fail[s]  = 1'b0;

      if (!trim_done_q[s]) begin
        if (ones_q[s] == TrimHalf) begin
          walk_done[s] = 1'b1;
        end else if (!trim_first_q[s] && (trim_high[s] != trim_high_q[s])) begin
          // crossed: keep the nearer of the last two codes
          walk_done[s] = 1'b1;
          if (step_back[s]) begin
            walk_trim[s] = trim_high_q[s] ? trim_q[s] + 6'd1 : trim_q[s] - 6'd1;
          end
        end else if (trim_at_limit[s]) begin
          walk_done[s] = 1'b1;
          walk_fail[s] = 1'b1;
        end else begin
          walk_first[s] = 1'b0;
          walk_high[s]  = trim_high[s];
          walk_prev[s]  = ones_q[s];
          walk_trim[s]  = walk_toward[s];
        end
      end
    end
  end

  //////////////////////
  // Search pick      //
  //////////////////////

  logic [5:0] pick_score;
  logic       pick_same;
  logic [3:0] chosen;

  assign pick_score = score_q[pick_q];
  assign pick_same  = (pick_q != 4'd0) && (pick_score == run_value_q);

  always_comb begin
    run_value_d  = pick_score;
    run_start_d  = pick_same ? run_start_q : pick_q;
    run_length_d = pick_same ? run_length_q + 5'd1 : 5'd1;

    best_value_d  = best_value_q;
    best_start_d  = best_start_q;
    best_length_d = best_length_q;
    if ((pick_q == 4'd0) || (pick_score > best_value_q) ||
        ((pick_score == best_value_q) && (run_length_d > best_length_q))) begin
      best_value_d  = pick_score;
      best_start_d  = run_start_d;
      best_length_d = run_length_d;
    end
  end

  assign chosen = best_start_d + 4'((best_length_d - 5'd1) >> 1);

  //////////////////////
  // Main state       //
  //////////////////////

  // Each side keeps the widest offset seen open and the narrowest seen shut, and its width is
  // found when the two are one code apart. A side of 32 codes or more reads as 32.
  logic       side_shut;
  logic [5:0] right_open, right_shut, left_open, left_shut;
  logic       right_found, left_found;
  logic [5:0] right_middle, left_middle;
  logic [6:0] width_sum;
  logic       score_write;
  logic [5:0] score_value;

  assign side_shut = 32'(disagree_q) > WidthLimit;

  always_comb begin
    right_open = right_open_q;
    right_shut = right_shut_q;
    left_open  = left_open_q;
    left_shut  = left_shut_q;
    if (state_q == SeqRight) begin
      if (side_shut) begin
        right_shut = 6'(offset_q);
      end else begin
        right_open = 6'(offset_q);
      end
    end
    if (state_q == SeqLeft) begin
      if (side_shut) begin
        left_shut = 6'(-offset_q);
      end else begin
        left_open = 6'(-offset_q);
      end
    end
  end

  assign right_found  = (right_shut - right_open) == 6'd1;
  assign left_found   = (left_shut - left_open) == 6'd1;
  assign right_middle = 6'((7'(right_open) + 7'(right_shut)) >> 1);
  assign left_middle  = 6'((7'(left_open) + 7'(left_shut)) >> 1);
  assign width_sum    = {1'b0, right_open} + {1'b0, left_open};

  always_comb begin
    state_d         = state_q;
    ctle_d          = ctle_q;
    thr_b_d         = thr_b_q;
    offset_d        = offset_q;
    trim_d          = trim_q;
    trim_done_d     = trim_done_q;
    trim_first_d    = trim_first_q;
    trim_high_d     = trim_high_q;
    trim_prev_d     = trim_prev_q;
    right_open_d    = right_open_q;
    right_shut_d    = right_shut_q;
    left_open_d     = left_open_q;
    left_shut_d     = left_shut_q;
    score_d         = score_q;
    eye_d           = eye_q;
    pick_d          = pick_q;
    done_d          = done_q;
    trim_fail_d     = trim_fail_q;
    trim_slicer_d   = trim_slicer_q;
    search_fail_d   = search_fail_q;
    lock_timeout_d  = lock_timeout_q;
    step_timeout_d  = step_timeout_q;
    timeout_state_d = timeout_state_q;
    step_restart    = 1'b0;
    meas_restart    = 1'b0;
    lock_restart_o  = 1'b0;
    score_write     = 1'b0;
    score_value     = '0;

    unique case (state_q)
      SeqIdle, SeqMission: ;

      SeqTrim, SeqRetrim: begin
        if (meas_done) begin
          meas_restart = 1'b1;
          trim_d       = walk_trim;
          trim_done_d  = walk_done;
          trim_first_d = walk_first;
          trim_high_d  = walk_high;
          trim_prev_d  = walk_prev;
          if (!trim_fail_q && (walk_fail != '0)) begin
            trim_fail_d   = 1'b1;
            trim_slicer_d = walk_fail[0] ? 2'd0 : walk_fail[1] ? 2'd1 : walk_fail[2] ? 2'd2 : 2'd3;
          end
        end
        if ((meas_done && (walk_done == '1)) || (32'(step_words_q) >= TrimTimeoutWords)) begin
          if (!(meas_done && (walk_done == '1))) begin
            step_timeout_d  = 1'b1;
            timeout_state_d = state_q;
          end
          step_restart = 1'b1;
          meas_restart = 1'b1;
          if (state_q == SeqTrim) begin
            ctle_d   = '0;
            offset_d = EdgeOffset;
            state_d  = SeqSettle;
          end else begin
            thr_b_d        = '0;
            offset_d       = EdgeOffset;
            lock_restart_o = 1'b1;
            state_d        = SeqLock;
          end
        end
      end

      SeqSettle: begin
        meas_restart = 1'b1;
        if (32'(step_words_q) >= ((ctle_q == '0) ? FirstSettleWords : CodeSettleWords)) begin
          offset_d = '0;
          state_d  = SeqHeight;
        end
      end

      // raise threshold B until data-1 samples fall below it
      SeqHeight: begin
        if (meas_done) begin
          meas_restart = 1'b1;
          if ((32'(below_q) > HeightLimit) || (thr_b_q == 7'd63)) begin
            eye_d[ctle_q] = thr_b_q[5:0];
            if (thr_b_q == 7'd0) begin
              score_write     = 1'b1;
              state_d         = SeqNext;
            end else begin
              thr_b_d      = '0;
              right_open_d = SideOpen;
              right_shut_d = SideShut;
              left_open_d  = SideOpen;
              left_shut_d  = SideShut;
              offset_d     = 7'((SideOpen + SideShut) >> 1);
              state_d      = SeqRight;
            end
          end else begin
            thr_b_d = thr_b_q + 7'd1;
          end
        end
      end

      // bisect the monitor's offset on each side, later and earlier in turn, for the last offset
      // where it still agrees with data slicer 0
      SeqRight, SeqLeft: begin
        if (meas_done) begin
          meas_restart = 1'b1;
          right_open_d = right_open;
          right_shut_d = right_shut;
          left_open_d  = left_open;
          left_shut_d  = left_shut;
          if (right_found && left_found) begin
            score_write     = 1'b1;
            score_value     = width_sum[6] ? 6'd63 : width_sum[5:0];
            state_d         = SeqNext;
          end else if (left_found || ((state_q == SeqLeft) && !right_found)) begin
            offset_d = 7'(right_middle);
            state_d  = SeqRight;
          end else begin
            offset_d = -7'(left_middle);
            state_d  = SeqLeft;
          end
        end
      end

      SeqNext: begin
        meas_restart    = 1'b1;
        step_restart    = 1'b1;
        thr_b_d         = '0;
        offset_d        = EdgeOffset;
        if (ctle_q == 4'd15) begin
          pick_d  = '0;
          state_d = SeqPick;
        end else begin
          ctle_d  = ctle_q + 4'd1;
          state_d = SeqSettle;
        end
      end

      SeqPick: begin
        pick_d = pick_q + 4'd1;
        if (pick_q == 4'd15) begin
          ctle_d        = chosen;
          search_fail_d = (best_value_d == '0);
          trim_done_d   = '0;
          trim_first_d  = '1;
          step_restart  = 1'b1;
          meas_restart  = 1'b1;
          state_d       = SeqRetrim;
        end
      end

      SeqLock: begin
        if (cdr_locked_i || (32'(step_words_q) >= LockTimeoutWords)) begin
          lock_timeout_d = !cdr_locked_i;
          done_d         = 1'b1;
          state_d        = SeqMission;
        end
      end

      default: state_d = SeqIdle;
    endcase

    // search time-out: the code scores zero and the search moves on
    if (((state_q == SeqSettle) || (state_q == SeqHeight) || (state_q == SeqRight) ||
         (state_q == SeqLeft)) && (32'(step_words_q) >= CodeTimeoutWords)) begin
      step_timeout_d  = 1'b1;
      timeout_state_d = state_q;
      score_write     = 1'b1;
      score_value     = '0;
      state_d         = SeqNext;
    end

    if (score_write) begin
      score_d[ctle_q] = score_value;
    end

    if (start_i) begin
      state_d         = SeqTrim;
      thr_b_d         = '0;
      offset_d        = '0;
      trim_done_d     = '0;
      trim_first_d    = '1;
      done_d          = 1'b0;
      trim_fail_d     = 1'b0;
      trim_slicer_d   = '0;
      search_fail_d   = 1'b0;
      lock_timeout_d  = 1'b0;
      step_timeout_d  = 1'b0;
      timeout_state_d = '0;
      step_restart    = 1'b1;
      meas_restart    = 1'b1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q         <= SeqIdle;
      ctle_q          <= CtleResetCode;
      thr_b_q         <= '0;
      offset_q        <= '0;
      trim_q          <= '0;
      trim_done_q     <= '0;
      trim_first_q    <= '1;
      trim_high_q     <= '0;
      trim_prev_q     <= '0;
      right_open_q    <= '0;
      right_shut_q    <= '0;
      left_open_q     <= '0;
      left_shut_q     <= '0;
      score_q         <= '0;
      eye_q           <= '0;
      pick_q          <= '0;
      best_value_q    <= '0;
      best_start_q    <= '0;
      best_length_q   <= '0;
      run_value_q     <= '0;
      run_start_q     <= '0;
      run_length_q    <= '0;
      done_q          <= 1'b0;
      trim_fail_q     <= 1'b0;
      trim_slicer_q   <= '0;
      search_fail_q   <= 1'b0;
      lock_timeout_q  <= 1'b0;
      step_timeout_q  <= 1'b0;
      timeout_state_q <= '0;
    end else begin
      state_q         <= state_d;
      ctle_q          <= ctle_d;
      thr_b_q         <= thr_b_d;
      offset_q        <= offset_d;
      trim_q          <= trim_d;
      trim_done_q     <= trim_done_d;
      trim_first_q    <= trim_first_d;
      trim_high_q     <= trim_high_d;
      trim_prev_q     <= trim_prev_d;
      right_open_q    <= right_open_d;
      right_shut_q    <= right_shut_d;
      left_open_q     <= left_open_d;
      left_shut_q     <= left_shut_d;
      score_q         <= score_d;
      eye_q           <= eye_d;
      pick_q          <= pick_d;
      done_q          <= done_d;
      trim_fail_q     <= trim_fail_d;
      trim_slicer_q   <= trim_slicer_d;
      search_fail_q   <= search_fail_d;
      lock_timeout_q  <= lock_timeout_d;
      step_timeout_q  <= step_timeout_d;
      timeout_state_q <= timeout_state_d;
      if (state_q == SeqPick) begin
        best_value_q  <= best_value_d;
        best_start_q  <= best_start_d;
        best_length_q <= best_length_d;
        run_value_q   <= run_value_d;
        run_start_q   <= run_start_d;
        run_length_q  <= run_length_d;
      end
    end
  end

  //////////////////////
  // Outputs          //
  //////////////////////

  assign mute_o       = trimming;
  assign cdr_freeze_o = trimming;
  assign cdr_track_o  = (state_q == SeqLock) || (state_q == SeqMission) ||
                        ((state_q == SeqSettle) && (ctle_q != '0 ||
                                                    32'(step_words_q) >= FirstSettleWords / 2));
  assign edge_o       = (state_q == SeqSettle) || (state_q == SeqLock) || (state_q == SeqMission);
  assign coast_o      = (state_q == SeqHeight) || (state_q == SeqRight) || (state_q == SeqLeft);
  assign ctle_o       = ctle_q;
  assign thr_b_o      = thr_b_q;
  assign offset_o     = offset_q;
  assign trim_d0_o    = trim_q[0];
  assign trim_d1_o    = trim_q[1];
  assign trim_e0_o    = trim_q[2];
  assign trim_e1_o    = trim_q[3];

  assign state_o         = state_q;
  assign busy_o          = (state_q != SeqIdle) && (state_q != SeqMission);
  assign done_o          = done_q;
  assign trim_fail_o     = trim_fail_q;
  assign trim_slicer_o   = trim_slicer_q;
  assign search_fail_o   = search_fail_q;
  assign lock_timeout_o  = lock_timeout_q;
  assign step_timeout_o  = step_timeout_q;
  assign timeout_state_o = timeout_state_q;
  assign scores_o        = score_q;
  assign eyes_o          = eye_q;

endmodule
