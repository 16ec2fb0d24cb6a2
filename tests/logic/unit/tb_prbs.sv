// Known answers of the PRBS generator and the checker's exact counts
`timescale 1ns / 1ps
module tb_prbs;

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

  // generator under test
  logic        gen_prbs31, gen_advance, gen_load;
  logic [30:0] gen_seed;
  logic [31:0] gen_word;

  prbs_gen u_gen (
    .clk_i     (clk),
    .rst_ni    (rst_n),
    .prbs31_i  (gen_prbs31),
    .advance_i (gen_advance),
    .load_i    (gen_load),
    .seed_i    (gen_seed),
    .word_o    (gen_word)
  );

  // checker under test, fed by the test
  logic        check_enable, check_clear, check_prbs31, aligned;
  logic [31:0] check_word, errors;
  logic [47:0] bits;
  logic [7:0]  losses;

  prbs_check u_check (
    .clk_i     (clk),
    .rst_ni    (rst_n),
    .enable_i  (check_enable),
    .clear_i   (check_clear),
    .prbs31_i  (check_prbs31),
    .word_i    (check_word),
    .aligned_o (aligned),
    .errors_o  (errors),
    .bits_o    (bits),
    .losses_o  (losses)
  );

  // serial reference: the last 31 bits, newest in bit 0
  logic [30:0] serial_state;

  task automatic serial_next(input logic prbs31, output logic bit_out);
    bit_out      = prbs31 ? (serial_state[27] ^ serial_state[30]) :
                            (serial_state[5] ^ serial_state[6]);
    serial_state = {serial_state[29:0], bit_out};
  endtask

  task automatic serial_word(input logic prbs31, output logic [31:0] word);
    logic bit_out;
    for (int i = 0; i < 32; i++) begin
      serial_next(prbs31, bit_out);
      word[i] = bit_out;
    end
  endtask

  logic [31:0] lcg = 32'h1234_5678;

  function automatic logic [31:0] garbage();
    lcg = lcg * 32'd1664525 + 32'd1013904223;
    return lcg;
  endfunction

  // known answers from a state of all ones (the PRBS7 words agree with tools/lanemeas)
  localparam logic [127:0] Prbs7First  = {32'h7f54_cee9, 32'h637b_5b24, 32'h70be_5734,
                                               32'h4f14_3040};
  localparam logic [191:0] Prbs31First = {32'h03f0_3f00, 32'h0700_7000, 32'h0fff_0000,
                                               32'h1c70_0000, 32'h3f00_0000, 32'h7000_0000};
  localparam logic [31:0] Prbs7Word1000   = 32'hf143_040f;
  localparam logic [31:0] Prbs31Word1000  = 32'h86b9_9393;

  task automatic check_generator(input logic prbs31);
    int          ones;
    logic [31:0] word;
    string       name;
    name = prbs31 ? "PRBS31" : "PRBS7";
    gen_prbs31  = prbs31;
    gen_advance = 1'b0;
    gen_load    = 1'b1;
    gen_seed    = '1;
    @(posedge clk); #1;
    gen_load     = 1'b0;
    gen_advance  = 1'b1;
    serial_state = '1;
    ones         = 0;
    for (int w = 0; w <= 1000; w++) begin
      serial_word(prbs31, word);
      expect_true(gen_word == word, $sformatf("%s word %0d: %h, serial reference %h", name, w,
                                              gen_word, word));
      if (w < 4 && !prbs31) begin
        expect_true(gen_word == Prbs7First[32*w +: 32], $sformatf("%s word %0d: %h, known %h", name, w,
                                                         gen_word, Prbs7First[32*w +: 32]));
      end
      if (w < 6 && prbs31) begin
        expect_true(gen_word == Prbs31First[32*w +: 32], $sformatf("%s word %0d: %h, known %h", name, w,
                                                          gen_word, Prbs31First[32*w +: 32]));
      end
      if (w == 1000) begin
        expect_true(gen_word == (prbs31 ? Prbs31Word1000 : Prbs7Word1000),
                    $sformatf("%s word 1000: %h", name, gen_word));
      end
      if (w < 127 && !prbs31) begin
        for (int i = 0; i < 32; i++) ones += word[i];
      end
      @(posedge clk); #1;
    end
    // 127 words of PRBS7 are 32 whole periods of 64 ones each
    if (!prbs31) begin
      expect_true(ones == 32 * 64, $sformatf("PRBS7 ones in 127 words: %0d", ones));
    end
    gen_advance = 1'b0;
  endtask

  // checker stimulus: words of the sequence from any start, errors planted by mask
  int words_sent;

  task automatic send(input logic [31:0] flips);
    logic [31:0] word;
    serial_word(check_prbs31, word);
    check_word = word ^ flips;
    words_sent++;
    @(posedge clk); #1;
  endtask

  task automatic check_checker(input logic prbs31);
    int          planted;
    int          aligned_at;
    logic        slipped;
    logic [31:0] flips;
    string       name;
    name = prbs31 ? "PRBS31" : "PRBS7";
    check_prbs31 = prbs31;
    check_clear  = 1'b1;
    @(posedge clk); #1;
    check_clear  = 1'b0;
    serial_state = 31'h2a5f_1c3d;
    for (int w = 0; w < 40; w++) serial_word(prbs31, flips);

    // alignment, then exact counts of planted errors
    for (int w = 0; w < 8; w++) send('0);
    expect_true(aligned, $sformatf("%s: not aligned after 8 clean words", name));
    check_clear = 1'b1;
    send('0);
    check_clear = 1'b0;
    // the counts trail the words by two clocks
    for (int w = 0; w < 10; w++) send('0);
    expect_true(aligned && errors == 0 && bits == 48'd32 * 5,
                $sformatf("%s: %0d errors in %0d bits after the clear", name, errors, bits));
    planted = 0;
    for (int w = 0; w < 200; w++) begin
      flips = '0;
      if (w % 7 == 3) flips[w % 32] = 1'b1;
      if (w % 23 == 5) flips |= 32'h8000_0101;
      if (w == 101) flips = 32'h0000_00ff;
      for (int i = 0; i < 32; i++) planted += flips[i];
      send(flips);
    end
    send('0);
    send('0);
    expect_true(errors == planted, $sformatf("%s: counted %0d errors, planted %0d", name, errors,
                                             planted));
    expect_true(losses == 0 && aligned, $sformatf("%s: %0d losses", name, losses));

    // a slipped bit loses alignment, which is counted, and the checker seeds again
    serial_next(prbs31, slipped);
    aligned_at = -1;
    for (int w = 0; w < 40; w++) begin
      send('0);
      if (aligned_at < 0 && losses == 1 && aligned) aligned_at = w;
    end
    expect_true(losses == 1, $sformatf("%s: %0d losses after a bit slip", name, losses));
    expect_true(aligned_at >= 0, $sformatf("%s: no alignment after the slip", name));

    // a dead line never aligns
    check_clear = 1'b1;
    check_word  = '0;
    @(posedge clk); #1;
    check_clear = 1'b0;
    for (int w = 0; w < 20; w++) begin
      @(posedge clk); #1;
      expect_true(!aligned, $sformatf("%s: aligned on an all-zero line", name));
    end

    // random words never align
    for (int w = 0; w < 200; w++) begin
      check_word = garbage();
      @(posedge clk); #1;
      expect_true(!aligned, $sformatf("%s: aligned on random words", name));
    end
  endtask

  initial begin
    rst_n        = 1'b0;
    gen_prbs31   = 1'b0;
    gen_advance  = 1'b0;
    gen_load     = 1'b0;
    gen_seed     = '0;
    check_enable = 1'b1;
    check_clear  = 1'b0;
    check_prbs31 = 1'b0;
    check_word   = '0;
    words_sent   = 0;
    #20 rst_n = 1'b1;
    @(posedge clk); #1;

    check_generator(1'b0);
    check_generator(1'b1);
    check_checker(1'b0);
    check_checker(1'b1);

    $display("tb_prbs failures = %0d", failures);
    $finish;
  end

endmodule
