// Sequencer on a lane with known answers: trims, inner eyes, widths, the pick rule, time-outs
`timescale 1ns / 1ps
module tb_sequencer;

  logic clk = 1'b0;
  logic rst_n;
  int   failures = 0;

  always #8 clk = ~clk;

  task automatic expect_true(input logic condition, input string message);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL: %s", message);
    end
  endtask

  // The lane: while muted a slicer reads all ones when its trim plus its planted offset (in trim
  // steps) is above zero. Unmuted, data slicer 0 reads ones, and the monitor agrees with it while
  // threshold B is under the code's inner eye and the offset is within the code's widths.
  int planted [4] = '{5, -7, 12, -3};
  int eye [16];
  int left [16];
  int right [16];

  function automatic logic [31:0] muted_word(input logic [5:0] trim_even, input int offset_even,
                                             input logic [5:0] trim_odd, input int offset_odd);
    logic even, odd;
    even = ($signed(trim_even) + offset_even) > 0;
    odd  = ($signed(trim_odd) + offset_odd) > 0;
    return {16{odd, even}};
  endfunction

  function automatic logic monitor_agrees(input logic [3:0] ctle, input logic [6:0] thr,
                                          input logic [6:0] offset);
    int t, o;
    t = $signed(thr);
    o = $signed(offset);
    return (t < eye[ctle]) && (o <= right[ctle]) && (-o <= left[ctle]);
  endfunction

  // sequencer under test, with short steps
  logic        start, locked;
  logic [31:0] word_data, word_err;
  logic        mute, freeze, track, lock_restart, edge_mode, coast, busy, done;
  logic [3:0]  ctle, state, timeout_state;
  logic [6:0]  thr_b, offset;
  logic [5:0]  trim_d0, trim_d1, trim_e0, trim_e1;
  logic        trim_fail, search_fail, lock_timeout, step_timeout;
  logic [1:0]  trim_slicer;
  logic [95:0] scores, eyes;

  rx_sequencer #(
    .TrimWords        (8),
    .TrimSettleWords  (1),
    .TrimTimeoutWords (2000),
    .FirstSettleWords (20),
    .CodeSettleWords  (5),
    .MeasWords        (4),
    .MeasSettleWords  (1),
    .CodeTimeoutWords (4000),
    .LockTimeoutWords (300)
  ) dut (
    .clk_i            (clk),
    .rst_ni           (rst_n),
    .start_i          (start),
    .word_data_i      (word_data),
    .word_err_i       (word_err),
    .offset_reached_i (1'b1),
    .cdr_locked_i     (locked),
    .mute_o           (mute),
    .cdr_freeze_o     (freeze),
    .cdr_track_o      (track),
    .lock_restart_o   (lock_restart),
    .edge_o           (edge_mode),
    .coast_o          (coast),
    .ctle_o           (ctle),
    .thr_b_o          (thr_b),
    .offset_o         (offset),
    .trim_d0_o        (trim_d0),
    .trim_d1_o        (trim_d1),
    .trim_e0_o        (trim_e0),
    .trim_e1_o        (trim_e1),
    .state_o          (state),
    .busy_o           (busy),
    .done_o           (done),
    .trim_fail_o      (trim_fail),
    .trim_slicer_o    (trim_slicer),
    .search_fail_o    (search_fail),
    .lock_timeout_o   (lock_timeout),
    .step_timeout_o   (step_timeout),
    .timeout_state_o  (timeout_state),
    .scores_o         (scores),
    .eyes_o           (eyes)
  );

  always_comb begin
    if (mute) begin
      word_data = muted_word(trim_d0, planted[0], trim_d1, planted[1]);
      word_err  = muted_word(trim_e0, planted[2], trim_e1, planted[3]);
    end else begin
      word_data = 32'h5555_5555;
      word_err  = monitor_agrees(ctle, thr_b, offset) ? 32'h5555_5555 : 32'h0;
    end
  end

  // second sequencer with time-outs shorter than its steps, on a lane that never balances
  logic        start_short;
  logic [3:0]  ctle_short, state_short, timeout_state_short;
  logic        done_short, trim_fail_short, search_fail_short, lock_timeout_short;
  logic        step_timeout_short;
  logic        unused_short;
  logic [95:0] scores_short, eyes_short;

  rx_sequencer #(
    .TrimWords        (8),
    .TrimSettleWords  (1),
    .TrimTimeoutWords (30),
    .FirstSettleWords (50),
    .CodeSettleWords  (5),
    .MeasWords        (4),
    .MeasSettleWords  (1),
    .CodeTimeoutWords (40),
    .LockTimeoutWords (100)
  ) dut_short (
    .clk_i            (clk),
    .rst_ni           (rst_n),
    .start_i          (start_short),
    .word_data_i      (32'hffff_ffff),
    .word_err_i       (32'hffff_ffff),
    .offset_reached_i (1'b1),
    .cdr_locked_i     (1'b0),
    .mute_o           (),
    .cdr_freeze_o     (),
    .cdr_track_o      (),
    .lock_restart_o   (),
    .edge_o           (),
    .coast_o          (),
    .ctle_o           (ctle_short),
    .thr_b_o          (),
    .offset_o         (),
    .trim_d0_o        (),
    .trim_d1_o        (),
    .trim_e0_o        (),
    .trim_e1_o        (),
    .state_o          (state_short),
    .busy_o           (),
    .done_o           (done_short),
    .trim_fail_o      (trim_fail_short),
    .trim_slicer_o    (),
    .search_fail_o    (search_fail_short),
    .lock_timeout_o   (lock_timeout_short),
    .step_timeout_o   (step_timeout_short),
    .timeout_state_o  (timeout_state_short),
    .scores_o         (scores_short),
    .eyes_o           (eyes_short)
  );

  // lock arrives 50 words into the lock step unless a case holds it off
  logic lock_allowed;
  int   lock_words;

  always @(posedge clk) begin
    lock_words <= (state == 4'd9) ? lock_words + 1 : 0;
  end

  assign locked = lock_allowed && (lock_words > 50);

  task automatic train(input string name, input int expected_ctle);
    int guard;
    start = 1'b1;
    @(posedge clk); #1;
    start = 1'b0;
    guard = 0;
    while (!done && guard < 200000) begin
      @(posedge clk); #1;
      guard++;
    end
    expect_true(done && state == 4'd10, $sformatf("%s: training did not end (state %0d)", name,
                                                  state));
    expect_true(int'(ctle) == expected_ctle, $sformatf("%s: chose code %0d, expected %0d", name,
                                                       ctle, expected_ctle));
    $display("%s: %0d words, code %0d", name, guard, ctle);
  endtask

  function automatic logic balanced(input logic [5:0] trim, input int offset);
    int sum;
    sum = $signed(trim) + offset;
    return (sum == 0) || (sum == 1);
  endfunction

  // the lane's two widths sum to run_scores, the narrower side on alternate sides
  int run_scores [16];

  task automatic set_codes(input int height);
    for (int c = 0; c < 16; c++) begin
      eye[c]   = height;
      left[c]  = run_scores[c] - run_scores[c] / 3;
      right[c] = run_scores[c] / 3;
      if (c % 2 == 1) begin
        left[c]  = run_scores[c] / 3;
        right[c] = run_scores[c] - run_scores[c] / 3;
      end
    end
  endtask

  initial begin
    rst_n        = 1'b0;
    start        = 1'b0;
    start_short  = 1'b0;
    lock_allowed = 1'b1;
    #1;
    expect_true(!mute && !busy && !done && state == 0 && ctle == 8 && trim_d0 == 0,
                "sequencer not idle in reset");
    #20 rst_n = 1'b1;
    @(posedge clk); #1;

    // a run of four equal best scores resolves to its lower middle
    run_scores = '{3, 5, 9, 9, 9, 9, 4, 2, 9, 9, 1, 1, 1, 1, 1, 1};
    set_codes(10);
    train("longest run", 3);
    // the balance lies between the last code reading zeros and the first reading ones
    expect_true(balanced(trim_d0, planted[0]) && balanced(trim_d1, planted[1]) &&
                balanced(trim_e0, planted[2]) && balanced(trim_e1, planted[3]),
                $sformatf("trims %0d %0d %0d %0d, expected -5 or -4, 7 or 8, -12 or -11, 3 or 4",
                          $signed(trim_d0), $signed(trim_d1), $signed(trim_e0), $signed(trim_e1)));
    for (int c = 0; c < 16; c++) begin
      expect_true(scores[6*c +: 6] == 6'(run_scores[c]) && eyes[6*c +: 6] == 6'd10,
                  $sformatf("code %0d: score %0d eye %0d, expected %0d 10", c, scores[6*c +: 6],
                            eyes[6*c +: 6], run_scores[c]));
    end
    // the lock step puts the monitor on the crossing for the edge detector
    expect_true(thr_b == 7'd0 && offset == rx_pkg::EdgeOffset && edge_mode,
                $sformatf("trained thr_b %0d offset %0d edge %0d", thr_b, offset, edge_mode));
    expect_true(!trim_fail && !search_fail && !lock_timeout && !step_timeout && track,
                "longest run: a failure flag is set");

    // a higher single score beats the run; an odd run of three resolves to its middle
    run_scores = '{3, 5, 9, 9, 9, 9, 4, 2, 9, 9, 1, 1, 1, 12, 12, 12};
    set_codes(10);
    train("best run of three", 14);

    // a wide eye: the walks stop at 32 codes, their sum at 63, and the inner eye at 63
    run_scores = '{100, 100, 100, 100, 100, 100, 100, 100, 100, 100, 100, 100, 100, 100, 100, 100};
    set_codes(70);
    train("wide eye", 7);
    expect_true(scores[6*7 +: 6] == 6'd63 && eyes[6*7 +: 6] == 6'd63,
                $sformatf("wide eye: score %0d eye %0d, expected 63 63", scores[6*7 +: 6],
                          eyes[6*7 +: 6]));

    // a closed eye everywhere, no lock, and a trim that saturates
    run_scores = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0};
    set_codes(0);
    planted[1]   = 40;
    lock_allowed = 1'b0;
    train("closed eye", 7);
    expect_true(search_fail && lock_timeout && trim_fail && trim_slicer == 2'd1 && !step_timeout,
                $sformatf("closed eye: flags search %0d lock %0d trim %0d/%0d step %0d",
                          search_fail, lock_timeout, trim_fail, trim_slicer, step_timeout));
    expect_true($signed(trim_d1) == -32, $sformatf("saturated trim %0d", $signed(trim_d1)));

    // every step timed out on the second sequencer
    start_short = 1'b1;
    @(posedge clk); #1;
    start_short = 1'b0;
    for (int n = 0; n < 20000 && !done_short; n++) begin
      @(posedge clk); #1;
    end
    expect_true(done_short && state_short == 4'd10 && step_timeout_short && lock_timeout_short &&
                search_fail_short && !trim_fail_short && timeout_state_short == 4'd8 &&
                ctle_short == 4'd7 && scores_short == '0,
                $sformatf("time-outs: done %0d state %0d step %0d (%0d) lock %0d search %0d code %0d",
                          done_short, state_short, step_timeout_short, timeout_state_short,
                          lock_timeout_short, search_fail_short, ctle_short));

    $display("tb_sequencer failures = %0d", failures);
    $finish;
  end

endmodule
