// Logic top: registers, overrides, scan handshake, CDR latency and the mission-mode vote select
`timescale 1ns / 1ps
module tb_top;

  logic clk250 = 1'b0;
  logic clk62  = 1'b0;
  logic rst_n;
  int   failures = 0;

  always #2 clk250 = ~clk250;
  always #8 clk62 = ~clk62;

  task automatic expect_true(input logic condition, input string message);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL: %s", message);
    end
  endtask

  logic [7:0]  data8, err8, reg_addr;
  logic [31:0] reg_wdata, reg_rdata, word_data, word_err, weight_d, weight_m;
  logic        reg_we, reg_re, mute;
  logic [3:0]  ctle_code, quad_d, quad_m;
  logic [2:0]  vga_gain;
  logic [6:0]  thr_a, thr_b;
  logic [5:0]  trim_d0, trim_d1, trim_e0, trim_e1;

  rx_logic dut (
    .clk250_i    (clk250),
    .clk62_i     (clk62),
    .rst_ni      (rst_n),
    .data8_i     (data8),
    .err8_i      (err8),
    .reg_addr_i  (reg_addr),
    .reg_wdata_i (reg_wdata),
    .reg_we_i    (reg_we),
    .reg_re_i    (reg_re),
    .reg_rdata_o (reg_rdata),
    .word_data_o (word_data),
    .word_err_o  (word_err),
    .ctle_code_o (ctle_code),
    .vga_gain_o  (vga_gain),
    .mute_o      (mute),
    .thr_a_o     (thr_a),
    .thr_b_o     (thr_b),
    .trim_d0_o   (trim_d0),
    .trim_d1_o   (trim_d1),
    .trim_e0_o   (trim_e0),
    .trim_e1_o   (trim_e1),
    .weight_d_o  (weight_d),
    .weight_m_o  (weight_m),
    .quad_d_o    (quad_d),
    .quad_m_o    (quad_m)
  );

  // register access on the word clock
  task automatic write_reg(input logic [7:0] address, input logic [31:0] value);
    reg_addr  = address;
    reg_wdata = value;
    reg_we    = 1'b1;
    @(posedge clk62); #1;
    reg_we = 1'b0;
  endtask

  task automatic read_reg(input logic [7:0] address, output logic [31:0] value);
    reg_addr = address;
    reg_re   = 1'b1;
    @(posedge clk62); #1;
    reg_re = 1'b0;
    value  = reg_rdata;
  endtask

  task automatic words(input int count);
    repeat (count) @(posedge clk62);
    #1;
  endtask

  // the demux's bytes, launched on the falling clk250 edge
  logic [7:0] next_data8, next_err8;

  always @(negedge clk250) begin
    data8 <= next_data8;
    err8  <= next_err8;
  end

  // Set the cdr_mm field and let the monitor slew to its place on voteless words, then check the
  // monitor offset and the sign of the CDR's integral word over 16 words of both votes. Every
  // byte holds an odd 1 between 1 and 0 seen above dLev (an early Mueller-Muller vote) and an
  // even 1 before a 0 whose monitor sample reads 0 (a late edge vote).
  task automatic expect_cdr_mode(input logic mm, input int offset, input int direction,
                                 input string name);
    logic [31:0] pi_codes, freq_before, freq_after;
    int          moved;

    write_reg(8'h01, mm ? 32'h0000_0050 : 32'h0000_0010);
    next_data8 = 8'h00;
    next_err8  = 8'h00;
    words(120);
    read_reg(8'h0a, pi_codes);
    expect_true(7'(pi_codes[14:8] - pi_codes[6:0]) == 7'(offset),
                $sformatf("%s: monitor offset %0d, expected %0d", name,
                          7'(pi_codes[14:8] - pi_codes[6:0]), offset));
    next_data8 = 8'h13;
    next_err8  = 8'h02;
    words(4);
    read_reg(8'h0b, freq_before);
    words(16);
    read_reg(8'h0b, freq_after);
    moved = int'($signed(freq_after)) - int'($signed(freq_before));
    expect_true((direction > 0) ? (moved > 0) : (moved < 0),
                $sformatf("%s: integral word moved %0d, expected sign %0d", name, moved,
                          direction));
  endtask

  logic [31:0] value;
  int          edge_count = 0;
  int          word_edge, weight_edge;
  logic [31:0] weight_before, weight_first;
  logic [3:0]  quad_first;

  always @(posedge clk62) edge_count++;

  initial begin
    rst_n      = 1'b0;
    reg_addr   = '0;
    reg_wdata  = '0;
    reg_we     = 1'b0;
    reg_re     = 1'b0;
    next_data8 = '0;
    next_err8  = '0;
    #1;
    expect_true(ctle_code == 8 && vga_gain == 0 && !mute && thr_a == 8 && thr_b == 0 &&
                weight_d == 0 && quad_d == 4'b0011 && weight_m == 0 && quad_m == 4'b0011,
                "reset values at the ports");
    #40 rst_n = 1'b1;
    words(4);

    // identity, read one clock after the strobe
    read_reg(8'h00, value);
    expect_true(value == 32'h5451_0001, $sformatf("id %h", value));
    read_reg(8'h02, value);
    expect_true(value[3:0] == 0 && !value[5], $sformatf("status after reset %h", value));
    read_reg(8'h01, value);
    expect_true(value == 32'h0000_0010, $sformatf("control after reset %h", value));

    // writable bits only, pulses read as zero
    write_reg(8'h01, 32'hffff_ff0c);
    read_reg(8'h01, value);
    expect_true(value == 32'h003f_0700, $sformatf("control read back %h", value));
    write_reg(8'h01, 32'h0000_0710);
    words(2);
    expect_true(vga_gain == 6, $sformatf("vga code 7 gave %0d, not 6", vga_gain));
    write_reg(8'h01, 32'h0000_0310);
    words(2);
    expect_true(vga_gain == 3, $sformatf("vga gain %0d", vga_gain));

    // overrides reach the ports
    write_reg(8'h03, 32'h0076_2105);  // offset 0, thr_b -10, thr_a 33, ctle 5
    write_reg(8'h04, 32'h3f20_1f01);
    write_reg(8'h01, 32'h000f_0010);
    words(2);
    expect_true(ctle_code == 5 && thr_a == 33 && thr_b == 7'h76,
                $sformatf("overridden codes: ctle %0d thr_a %0d thr_b %h", ctle_code, thr_a, thr_b));
    expect_true(trim_d0 == 1 && trim_d1 == 31 && trim_e0 == 6'h20 && trim_e1 == 6'h3f,
                "overridden trims");
    read_reg(8'h08, value);
    expect_true(value[3:0] == 5 && value[14:8] == 33 && value[22:16] == 7'h76,
                $sformatf("codes register %h", value));
    read_reg(8'h09, value);
    expect_true(value == 32'h3f20_1f01, $sformatf("trims register %h", value));
    write_reg(8'h01, 32'h0000_0010);
    words(2);
    expect_true(ctle_code == 8 && thr_a == 8 && trim_d1 == 0, "codes did not return");

    // data PI override: one code a word to 40, monitor offset +5 on top
    write_reg(8'h05, 32'd40);
    write_reg(8'h03, 32'h0500_0000);
    write_reg(8'h01, 32'h0030_0010);
    words(60);
    read_reg(8'h0a, value);
    expect_true(value[6:0] == 40 && value[14:8] == 45, $sformatf("PI register %h", value));
    write_reg(8'h01, 32'h0000_0010);
    write_reg(8'h03, 32'h0000_0000);
    words(10);

    // eye scan through the registers, two points of four words on quiet inputs
    write_reg(8'h18, 32'h0001_0100);  // offsets 0 to 1 by 1
    write_reg(8'h19, 32'h0001_0505);  // threshold 5 only
    write_reg(8'h1a, 32'd4);
    write_reg(8'h01, 32'h0000_0012);
    for (int point = 0; point < 2; point++) begin
      value = 0;
      for (int n = 0; n < 200 && !value[16]; n++) read_reg(8'h1b, value);
      expect_true(value[16] && value[6:0] == 7'(point) && value[14:8] == 5,
                  $sformatf("scan point %0d: %h", point, value));
      expect_true(thr_b == 5, $sformatf("scan threshold at the port %0d", thr_b));
      read_reg(8'h1c, value);
      expect_true(value[31] && value[23:0] == 0, $sformatf("scan count %h", value));
      words(2);
    end
    read_reg(8'h1b, value);
    expect_true(value[18] && !value[17] && !value[16], $sformatf("scan end %h", value));
    words(2);
    expect_true(thr_b == 0, "threshold B did not return after the scan");

    // Latency: from reset, one late vote moves the phase half a code back, so the target is
    // code 127 at once. We count word clocks from the first voting word in the word register
    // to the change of the data weights.
    rst_n = 1'b0;
    #40 rst_n = 1'b1;
    words(8);
    weight_before = weight_d;
    word_edge     = -1;
    weight_edge   = -1;
    @(negedge clk62);
    next_data8 = 8'b0000_0011;
    next_err8  = 8'b0000_0000;
    for (int n = 0; n < 10; n++) begin
      @(posedge clk62); #1;
      if (word_edge < 0 && word_data != 0) word_edge = edge_count;
      if (weight_edge < 0 && weight_d != weight_before) begin
        weight_edge  = edge_count;
        weight_first = weight_d;
        quad_first   = quad_d;
      end
    end
    expect_true(word_edge > 0 && weight_edge > 0, "no vote reached the weights");
    expect_true(weight_edge - word_edge <= 2,
                $sformatf("latency %0d words from word to weights", weight_edge - word_edge));
    expect_true(weight_first == 32'h1 && quad_first == 4'b1001,
                $sformatf("weights %h enables %b after one late vote", weight_first, quad_first));
    $display("cdr_latency_words = %0d", weight_edge - word_edge);

    // mission-mode vote select with the sequencer's mission outputs forced
    force dut.seq_state  = 4'd10;
    force dut.seq_edge   = 1'b1;
    force dut.seq_offset = 7'd32;
    expect_cdr_mode(1'b0, 32, -1, "edge vote in mission mode");
    expect_cdr_mode(1'b1, 0, 1, "cdr_mm set in mission mode");
    read_reg(8'h01, value);
    expect_true(value == 32'h0000_0050, $sformatf("control with cdr_mm %h", value));
    expect_cdr_mode(1'b0, 32, -1, "cdr_mm cleared again");

    // the lock step keeps the edge vote with the field set
    force dut.seq_state = 4'd9;
    expect_cdr_mode(1'b1, 32, -1, "cdr_mm set in the lock step");
    release dut.seq_state;
    release dut.seq_edge;
    release dut.seq_offset;
    write_reg(8'h01, 32'h0000_0010);
    rst_n = 1'b0;
    #40 rst_n = 1'b1;
    words(4);

    // training starts with the mute and the trim
    write_reg(8'h01, 32'h0000_0011);
    words(3);
    read_reg(8'h02, value);
    expect_true(value[3:0] == 1 && value[4] && mute && thr_a == 0,
                $sformatf("training did not start its trim: status %h", value));

    $display("tb_top failures = %0d", failures);
    $finish;
  end

endmodule
