// Eye scan: grid order, counts held until acknowledged, limits, centring between points, refusal
// and abort
`timescale 1ns / 1ps
module tb_eye_scan;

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

  logic        start, abort, allowed, reached, ack, edge_wanted, edge_ready, borrow;
  logic [6:0]  offset_start, offset_stop, thr_start, thr_stop, thr_step;
  logic [5:0]  offset_step;
  logic [15:0] words;
  logic [31:0] word_data, word_err;
  logic        active, ready, done, refused;
  logic [6:0]  offset, thr;
  logic [23:0] count;

  eye_scan #(.SettleWords(4)) dut (
    .clk_i            (clk),
    .rst_ni           (rst_n),
    .start_i          (start),
    .abort_i          (abort),
    .allowed_i        (allowed),
    .offset_start_i   (offset_start),
    .offset_stop_i    (offset_stop),
    .offset_step_i    (offset_step),
    .thr_start_i      (thr_start),
    .thr_stop_i       (thr_stop),
    .thr_step_i       (thr_step),
    .words_i          (words),
    .word_data_i      (word_data),
    .word_err_i       (word_err),
    .offset_reached_i (reached),
    .edge_wanted_i    (edge_wanted),
    .edge_ready_i     (edge_ready),
    .ack_i            (ack),
    .active_o         (active),
    .borrow_o         (borrow),
    .offset_o         (offset),
    .thr_o            (thr),
    .ready_o          (ready),
    .done_o           (done),
    .refused_o        (refused),
    .count_o          (count)
  );

  // The monitor disagrees with data slicer 0 in a number of bits set by the point, and the odd
  // bits, which the scan must ignore, are all ones.
  function automatic int disagreements(input logic [6:0] off, input logic [6:0] th);
    int o, t;
    o = $signed(off);
    t = $signed(th);
    return ((o < 0 ? -o : o) + (t < 0 ? -t : t)) % 17;
  endfunction

  always_comb begin
    word_data = 32'haaaa_aaaa;
    word_err  = 32'haaaa_aaaa;
    for (int i = 0; i < 16; i++) begin
      if (i < disagreements(offset, thr)) word_err[2*i] = 1'b1;
    end
  end

  task automatic pulse_start();
    start = 1'b1;
    @(posedge clk); #1;
    start = 1'b0;
  endtask

  task automatic pulse_ack();
    ack = 1'b1;
    @(posedge clk); #1;
    ack = 1'b0;
  endtask

  task automatic pulse_abort();
    abort = 1'b1;
    @(posedge clk); #1;
    abort = 1'b0;
  endtask

  // one whole scan, points checked against the expected list
  int expected_offsets [$];
  int expected_thrs [$];

  task automatic run_scan(input string name);
    int point, guard;
    point = 0;
    pulse_start();
    expect_true(active, $sformatf("%s: not active after start", name));
    while (active) begin
      guard = 0;
      while (!ready && active && guard < 10000) begin @(posedge clk); #1; guard++; end
      if (!active) break;
      expect_true(guard < 10000, $sformatf("%s: point %0d never ready", name, point));
      expect_true(point < expected_offsets.size(), $sformatf("%s: extra point", name));
      if (point < expected_offsets.size()) begin
        expect_true($signed(offset) == expected_offsets[point] && $signed(thr) == expected_thrs[point],
                    $sformatf("%s: point %0d at offset %0d thr %0d, expected %0d %0d", name,
                              point, $signed(offset), $signed(thr), expected_offsets[point],
                              expected_thrs[point]));
      end
      expect_true(count == words * disagreements(offset, thr),
                  $sformatf("%s: point %0d count %0d, expected %0d", name, point, count,
                            words * disagreements(offset, thr)));
      // the point waits for its acknowledge
      repeat (30) @(posedge clk);
      #1;
      expect_true(ready && count == words * disagreements(offset, thr),
                  $sformatf("%s: point %0d did not hold", name, point));
      pulse_ack();
      point++;
    end
    expect_true(point == expected_offsets.size(), $sformatf("%s: %0d points, expected %0d", name,
                                                            point, expected_offsets.size()));
    expect_true(done && !ready, $sformatf("%s: not done at the end", name));
  endtask

  initial begin
    rst_n   = 1'b0;
    start   = 1'b0;
    abort   = 1'b0;
    allowed = 1'b1;
    reached = 1'b1;
    ack     = 1'b0;
    edge_wanted = 1'b0;
    edge_ready  = 1'b0;
    #1;
    expect_true(!active && !ready && !done && count == 0, "scan not idle in reset");
    #20 rst_n = 1'b1;
    @(posedge clk); #1;

    // offsets -3, 1, 5 inside thresholds 50 and 60
    offset_start = -7'sd3;
    offset_stop  = 7'sd5;
    offset_step  = 6'd4;
    thr_start    = 7'sd50;
    thr_stop     = 7'sd63;
    thr_step     = 7'd10;
    words        = 16'd5;
    expected_offsets = '{-3, 1, 5, -3, 1, 5};
    expected_thrs    = '{50, 50, 50, 60, 60, 60};
    run_scan("grid");

    // offsets held to +-32, a threshold step past the top, a zero step taken as one
    offset_start = -7'sd40;
    offset_stop  = -7'sd31;
    offset_step  = 6'd0;
    thr_start    = 7'sd60;
    thr_stop     = 7'sd63;
    thr_step     = 7'd127;
    words        = 16'd3;
    expected_offsets = '{-32, -31};
    expected_thrs    = '{60, 60};
    run_scan("limits");

    // the monitor leaving its offset restarts the point's count
    offset_start = 7'sd2;
    offset_stop  = 7'sd2;
    thr_start    = -7'sd20;
    thr_stop     = -7'sd20;
    words        = 16'd8;
    expected_offsets = '{2};
    expected_thrs    = '{-20};
    fork
      run_scan("offset not reached");
      begin repeat (6) @(posedge clk); #1; reached = 1'b0; repeat (3) @(posedge clk); #1; reached = 1'b1; end
    join

    // with the edge detector wanted, the next point waits for 32 words of edge votes and the
    // monitor is borrowed only while a point is measured
    offset_start = 7'sd0;
    offset_stop  = 7'sd1;
    offset_step  = 6'd1;
    thr_start    = 7'sd0;
    thr_stop     = 7'sd0;
    words        = 16'd2;
    edge_wanted  = 1'b1;
    pulse_start();
    while (!ready) begin @(posedge clk); #1; end
    expect_true(!borrow, "centring: monitor borrowed while the count is held");
    pulse_ack();
    repeat (100) @(posedge clk);
    #1;
    expect_true(active && !ready && !borrow, "centring: next point measured without edge votes");
    edge_ready = 1'b1;
    repeat (32) @(posedge clk);
    #1;
    expect_true(!borrow, "centring: measured before 32 edge-vote words");
    repeat (2) @(posedge clk);
    #1;
    expect_true(borrow, "centring: not measuring after 32 edge-vote words");
    while (!ready) begin @(posedge clk); #1; end
    expect_true($signed(offset) == 1 && count == 2 * disagreements(offset, thr),
                $sformatf("centring: point at offset %0d count %0d", $signed(offset), count));
    pulse_ack();
    repeat (40) @(posedge clk);
    #1;
    expect_true(done && !active, "centring: scan not done");
    edge_wanted = 1'b0;
    edge_ready  = 1'b0;

    // refused while training, and an abort leaves the scan idle
    allowed = 1'b0;
    pulse_start();
    expect_true(refused && !active, "start while training was not refused");
    allowed = 1'b1;
    offset_start = -7'sd32;
    offset_stop  = 7'sd32;
    pulse_start();
    expect_true(!refused && active, "scan did not start");
    repeat (20) @(posedge clk);
    #1;
    pulse_abort();
    expect_true(!active && !ready && !done, "abort left the scan running");

    $display("tb_eye_scan failures = %0d", failures);
    $finish;
  end

endmodule
