// Phase votes on known words (Mueller-Muller and edge), and the dLev loop's steps and limits
`timescale 1ns / 1ps
module tb_mm_dlev;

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

  logic [31:0]       word_data, word_err;
  logic signed [1:0] vote, edge_vote;
  logic              dlev_enable;
  logic [6:0]        thr;

  mm_detector u_detector (
    .word_data_i (word_data),
    .word_err_i  (word_err),
    .vote_o      (vote)
  );

  edge_detector u_edge_detector (
    .word_data_i (word_data),
    .word_err_i  (word_err),
    .vote_o      (edge_vote)
  );

  dlev_loop #(
    .Decimation (32),
    .ThrMin     (7'd1),
    .ThrMax     (7'd63),
    .ThrReset   (7'd8)
  ) u_dlev (
    .clk_i       (clk),
    .rst_ni      (rst_n),
    .enable_i    (dlev_enable),
    .word_data_i (word_data),
    .word_err_i  (word_err),
    .thr_o       (thr)
  );

  task automatic expect_vote(input logic [31:0] data, input logic [31:0] err, input int expected,
                             input string name);
    word_data = data;
    word_err  = err;
    #1;
    expect_true(int'(vote) == expected, $sformatf("%s: vote %0d, expected %0d", name, vote,
                                                  expected));
  endtask

  task automatic expect_edge_vote(input logic [31:0] data, input logic [31:0] err,
                                  input int expected, input string name);
    word_data = data;
    word_err  = err;
    #1;
    expect_true(int'(edge_vote) == expected, $sformatf("%s: edge vote %0d, expected %0d", name,
                                                       edge_vote, expected));
  endtask

  task automatic words(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  initial begin
    rst_n       = 1'b0;
    dlev_enable = 1'b0;

    // one odd data-1 bit between unequal neighbours: the error bit against d[k-1]
    expect_vote(32'b011, 32'b010, 1, "1 1 0 above dLev");
    expect_vote(32'b011, 32'b000, -1, "1 1 0 below dLev");
    expect_vote(32'b110, 32'b010, -1, "0 1 1 above dLev");
    expect_vote(32'b110, 32'b000, 1, "0 1 1 below dLev");
    expect_vote(32'b111, 32'b010, 0, "equal neighbours");
    expect_vote(32'b101, 32'b010, 0, "data 0 in the middle");
    expect_vote(32'b011 << 4, 32'b010 << 4, 1, "bit 5");
    expect_vote(32'b011 << 28, 32'b010 << 28, 1, "bit 29");
    expect_vote(32'h4000_0000 | 32'h8000_0000, 32'h8000_0000, 0, "bit 31 left out");
    expect_vote(32'b011, 32'b010 | 32'h5555_5555, 1, "monitor bits ignored");
    // two early against one late, then two against two
    expect_vote(32'b0110_0110_0011, 32'b0010_0000_0010 | 32'b0100_0000_0000, 1, "two to one");
    expect_vote(32'b011_0110_0110_0011, 32'b0000_0010_0000_0010 | 32'b0100_0000_0000, 0,
                "two to two");

    // edge: the monitor bit of an even bit against that bit, where the odd bit after it differs
    expect_edge_vote(32'b01, 32'b01, 1, "1 then 0, edge reads 1");
    expect_edge_vote(32'b01, 32'b00, -1, "1 then 0, edge reads 0");
    expect_edge_vote(32'b10, 32'b00, 1, "0 then 1, edge reads 0");
    expect_edge_vote(32'b10, 32'b01, -1, "0 then 1, edge reads 1");
    expect_edge_vote(32'b11, 32'b00, 0, "no transition");
    expect_edge_vote(32'b00, 32'b01, 0, "no transition, edge reads 1");
    expect_edge_vote(32'b01 << 30, 32'b01 << 30, 1, "bits 30 and 31");
    expect_edge_vote(32'b0011, 32'b0101, 0, "odd to even crossing left out");
    expect_edge_vote(32'b01, 32'b01 | 32'haaaa_aaaa, 1, "error slicer 1 bits ignored");
    // two early against one late, then two against two
    expect_edge_vote(32'b0001_0001_0001, 32'b0001_0001_0000, 1, "edge two to one");
    expect_edge_vote(32'b0001_0001_0001_0001, 32'b0001_0001_0000_0000, 0, "edge two to two");

    // dLev: every odd bit data 1 and above dLev counts 16 a word, one step per two words
    #20 rst_n = 1'b1;
    expect_true(thr == 8, $sformatf("dLev reset %0d", thr));
    word_data   = 32'haaaa_aaaa;
    word_err    = 32'haaaa_aaaa;
    words(10);
    expect_true(thr == 8, $sformatf("dLev moved while disabled: %0d", thr));
    dlev_enable = 1'b1;
    words(10);
    expect_true(thr == 13, $sformatf("dLev after 10 words up: %0d, expected 13", thr));
    words(200);
    expect_true(thr == 63, $sformatf("dLev upper limit: %0d", thr));
    word_err = 32'h0000_0000;
    words(4);
    expect_true(thr == 61, $sformatf("dLev after 4 words down: %0d, expected 61", thr));
    words(200);
    expect_true(thr == 1, $sformatf("dLev lower limit: %0d", thr));
    // balanced errors, data-0 bits and even bits do not move it
    word_err = 32'ha0a0_a0a0 | 32'h5555_5555;
    words(100);
    expect_true(thr == 1, $sformatf("dLev moved on balanced errors: %0d", thr));
    word_data = 32'h5555_5555;
    word_err  = 32'hffff_ffff;
    words(100);
    expect_true(thr == 1, $sformatf("dLev moved on data-0 bits: %0d", thr));

    $display("tb_mm_dlev failures = %0d", failures);
    $finish;
  end

endmodule
