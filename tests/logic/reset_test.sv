// Reset test: rst_ni asserted at time 0, clocks held low, every other input unknown
`timescale 1ns / 1ps
module reset_test;

  // Clocks start at 0 by declaration, so no edge happens at all.
  logic        clk250 = 1'b0;
  logic        clk62  = 1'b0;
  logic        rst_n;
  logic [7:0]  data8, err8, reg_addr;
  logic [31:0] reg_wdata;
  logic        reg_we, reg_re;

  logic [31:0] reg_rdata, word_data, word_err, weight_d, weight_m;
  logic [3:0]  ctle_code, quad_d, quad_m;
  logic [2:0]  vga_gain;
  logic        mute;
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

  int unknown;

  task automatic judge(input string name, input logic [31:0] value, input int width);
    logic [31:0] mask;
    mask = (width == 32) ? 32'hffff_ffff : ((32'd1 << width) - 1);
    if ((^(value & mask)) === 1'bx) begin
      unknown++;
      $display("unknown after reset: %s = %b", name, value & mask);
    end
  endtask

  // The reset goes low in the NBA region of time 0, after every process waits on its edge.
  initial begin
    rst_n <= 1'b0;
    #1;
    unknown = 0;
    judge("reg_rdata_o", reg_rdata, 32);
    judge("word_data_o", word_data, 32);
    judge("word_err_o", word_err, 32);
    judge("ctle_code_o", {28'b0, ctle_code}, 4);
    judge("vga_gain_o", {29'b0, vga_gain}, 3);
    judge("mute_o", {31'b0, mute}, 1);
    judge("thr_a_o", {25'b0, thr_a}, 7);
    judge("thr_b_o", {25'b0, thr_b}, 7);
    judge("trim_d0_o", {26'b0, trim_d0}, 6);
    judge("trim_d1_o", {26'b0, trim_d1}, 6);
    judge("trim_e0_o", {26'b0, trim_e0}, 6);
    judge("trim_e1_o", {26'b0, trim_e1}, 6);
    judge("weight_d_o", weight_d, 32);
    judge("weight_m_o", weight_m, 32);
    judge("quad_d_o", {28'b0, quad_d}, 4);
    judge("quad_m_o", {28'b0, quad_m}, 4);
    $display("reset_outputs_checked = 16");
    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
