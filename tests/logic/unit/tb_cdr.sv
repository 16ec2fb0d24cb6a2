// CDR loop: exact gains, integral clamp, slew of one code a word, freeze, manual code, lock
`timescale 1ns / 1ps
module tb_cdr;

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

  localparam int FreqLimit = 53687;  // 400 ppm in 2^-16 codes a word

  logic signed [1:0]  vote;
  logic               freeze, track, manual;
  logic [6:0]         manual_code, code;
  logic [2:0][6:0]    targets;
  logic [1:0]         pick, step;
  logic [22:0]        phase;
  logic signed [17:0] freq;
  logic               freq_sat, lead_sat;
  logic [31:0]        weight;
  logic [3:0]         quad;

  cdr_loop u_loop (
    .clk_i         (clk),
    .rst_ni        (rst_n),
    .vote_i        (vote),
    .freeze_i      (freeze),
    .track_i       (track),
    .manual_i      (manual),
    .manual_code_i (manual_code),
    .code_i        (code),
    .targets_o     (targets),
    .pick_o        (pick),
    .phase_o       (phase),
    .freq_o        (freq),
    .freq_sat_o    (freq_sat),
    .lead_sat_o    (lead_sat)
  );

  pi_encoder u_encoder (
    .clk_i     (clk),
    .rst_ni    (rst_n),
    .targets_i (targets),
    .select_i  (pick),
    .code_o    (code),
    .step_o    (step),
    .weight_o  (weight),
    .quad_o    (quad)
  );

  // lock detector on its own inputs
  logic               lock_restart, lock_hold, lock_freq_sat, locked;
  logic signed [1:0]  lock_vote;
  logic signed [17:0] lock_freq;

  cdr_lock #(
    .WindowWords (1024),
    .MinVotes    (256),
    .FreqSteady  (2048)
  ) u_lock (
    .clk_i      (clk),
    .rst_ni     (rst_n),
    .restart_i  (lock_restart),
    .hold_i     (lock_hold),
    .vote_i     (lock_vote),
    .freq_i     (lock_freq),
    .freq_sat_i (lock_freq_sat),
    .lead_sat_i (1'b0),
    .locked_o   (locked)
  );

  int code_before, worst_step;

  // one word; the PI code may move by one at most
  task automatic word();
    code_before = code;
    @(posedge clk); #1;
    if (((code - code_before + 128) % 128) > 1 && ((code_before - code + 128) % 128) > 1) begin
      worst_step = 2;
    end
    expect_true(((code - code_before + 128) % 128) <= 1 || ((code_before - code + 128) % 128) <= 1,
                $sformatf("PI code stepped from %0d to %0d in one word", code_before, code));
  endtask

  // a lock window of votes from a pattern of plus and minus counts
  task automatic lock_window(input int plus, input int minus, input int idle);
    int n;
    n = 0;
    while (n < 1024) begin
      for (int i = 0; i < plus && n < 1024; i++) begin lock_vote = 2'sd1; @(posedge clk); #1; n++; end
      for (int i = 0; i < minus && n < 1024; i++) begin lock_vote = -2'sd1; @(posedge clk); #1; n++; end
      for (int i = 0; i < idle && n < 1024; i++) begin lock_vote = 2'sd0; @(posedge clk); #1; n++; end
    end
  endtask

  int unsigned phase_before;
  int          freq_peak;

  initial begin
    rst_n         = 1'b0;
    vote          = 2'sd0;
    freeze        = 1'b0;
    track         = 1'b1;
    manual        = 1'b0;
    manual_code   = '0;
    lock_restart  = 1'b0;
    lock_hold     = 1'b0;
    lock_vote     = 2'sd0;
    lock_freq     = '0;
    lock_freq_sat = 1'b0;
    worst_step    = 0;
    #1;
    expect_true(phase == 0 && freq == 0 && code == 0, "loop not at rest in reset");
    #20 rst_n = 1'b1;
    @(posedge clk); #1;

    // Tracking gain: a quarter code and 2^4 of frequency a vote. The frequency reaches the phase
    // one word after it changes.
    vote = 2'sd1;
    word();
    expect_true(phase == 23'd16384 && freq == 16,
                $sformatf("tracking vote: phase %0d freq %0d", phase, freq));
    vote = 2'sd0;
    word();
    expect_true(phase == 23'd16384 + 16, $sformatf("integral alone: phase %0d", phase));
    vote = -2'sd1;
    word();
    expect_true(phase == 23'd32 && freq == 0, $sformatf("vote back: phase %0d freq %0d", phase,
                                                          freq));

    // acquisition gain: half a code and 2^7 a vote
    track = 1'b0;
    vote  = 2'sd1;
    word();
    expect_true(phase == 23'd32 + 23'd32768 && freq == 128,
                $sformatf("acquisition vote: phase %0d freq %0d", phase, freq));

    // integral clamp at +-400 ppm, while the code slews one code a word at most
    freq_peak = 0;
    for (int n = 0; n < 600; n++) begin
      word();
      if (freq > freq_peak) freq_peak = freq;
    end
    expect_true(freq_peak == FreqLimit && freq == FreqLimit && freq_sat,
                $sformatf("integral clamp: peak %0d, now %0d", freq_peak, freq));
    expect_true(lead_sat, "phase lead limit not reached while the code slews at its limit");
    vote = -2'sd1;
    for (int n = 0; n < 1200; n++) begin
      word();
      if (-freq > freq_peak) freq_peak = -freq;
    end
    expect_true(freq_peak == FreqLimit && freq == -FreqLimit && freq_sat,
                $sformatf("negative integral clamp: peak %0d, now %0d", freq_peak, freq));

    // frozen: nothing moves
    freeze       = 1'b1;
    phase_before = phase;
    repeat (3) word();
    for (int n = 0; n < 50; n++) begin
      vote = (n % 2) ? 2'sd1 : -2'sd1;
      word();
      expect_true(phase == phase_before && freq == -FreqLimit, "loop moved while frozen");
    end
    freeze = 1'b0;

    // manual code: reached one code a word
    manual      = 1'b1;
    manual_code = code + 7'd40;
    vote        = 2'sd0;
    for (int n = 0; n < 40; n++) word();
    expect_true(code == manual_code, $sformatf("manual code %0d not reached (%0d)", manual_code,
                                               code));
    manual = 1'b0;
    expect_true(worst_step == 0, "a step of more than one code");

    // lock: balanced within 10 % over 1024 words with a steady integral word
    lock_restart = 1'b1;
    @(posedge clk); #1;
    lock_restart = 1'b0;
    lock_window(1, 1, 0);
    expect_true(locked, "alternating votes: not locked");
    lock_window(550, 450, 24);
    expect_true(locked, "votes 550 to 450 (10 %): not locked");
    lock_window(551, 449, 24);
    expect_true(!locked, "votes 551 to 449 (10.2 %): locked");
    lock_window(6, 5, 0);
    expect_true(locked, "votes 6 to 5 (9 %): not locked");
    lock_window(3, 2, 0);
    expect_true(!locked, "votes 3 to 2 (20 %): locked");
    lock_window(1, 1, 0);
    expect_true(locked, "balanced again: not locked");
    lock_window(23, 17, 0);
    expect_true(!locked, "votes 23 to 17 (15 %): locked");
    lock_window(1, 1, 10);
    expect_true(!locked, "172 votes in the window: locked");
    lock_window(1, 1, 2);
    expect_true(locked, "512 balanced votes: not locked");
    fork
      lock_window(1, 1, 0);
      begin repeat (500) @(posedge clk); #1; lock_freq_sat = 1'b1; @(posedge clk); #1; lock_freq_sat = 1'b0; end
    join
    expect_true(!locked, "integral clamp in the window: locked");
    lock_window(1, 1, 0);
    expect_true(locked, "after the clamp: not locked");
    fork
      lock_window(1, 1, 0);
      begin repeat (500) @(posedge clk); #1; lock_freq = 18'sd3000; end
    join
    expect_true(!locked, "integral word moved by 3000: locked");
    lock_window(1, 1, 0);
    expect_true(locked, "steady again: not locked");
    // coasting words with no votes end no window
    lock_hold = 1'b1;
    lock_vote = 2'sd0;
    repeat (3000) @(posedge clk);
    #1;
    lock_hold = 1'b0;
    expect_true(locked, "held words ended a window");
    lock_window(1, 1, 0);
    expect_true(locked, "after the hold: not locked");
    lock_restart = 1'b1;
    @(posedge clk); #1;
    lock_restart = 1'b0;
    expect_true(!locked, "restart kept the lock");

    $display("tb_cdr failures = %0d", failures);
    $finish;
  end

endmodule
