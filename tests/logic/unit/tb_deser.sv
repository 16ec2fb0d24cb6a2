// 1:4 stage: byte order, bit order and the data/error pairing, with the bench's clocking
`timescale 1ns / 1ps
module tb_deser;

  logic clk250 = 1'b0;
  logic clk62  = 1'b0;
  logic rst_n;
  int   failures = 0;

  // clk62 rises with every fourth clk250 rise; bytes change on the falling clk250 edge
  always #2 clk250 = ~clk250;
  always #8 clk62 = ~clk62;

  task automatic expect_true(input logic condition, input string message);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL: %s", message);
    end
  endtask

  logic [7:0]  data8, err8;
  logic [31:0] word_data, word_err;

  rx_deser dut (
    .clk250_i    (clk250),
    .rst250_ni   (rst_n),
    .clk62_i     (clk62),
    .rst62_ni    (rst_n),
    .data8_i     (data8),
    .err8_i      (err8),
    .word_data_o (word_data),
    .word_err_o  (word_err)
  );

  // Byte n of the stream carries n in its data and ~n in its error bits, and the stream's
  // serial bit 8n+j is bit j of byte n.
  int byte_count = 0;

  always @(negedge clk250) begin
    if (rst_n) begin
      data8 <= 8'(byte_count);
      err8  <= ~8'(byte_count);
      byte_count++;
    end
  end

  int words_checked = 0;
  int first_byte, previous_first;

  always @(posedge clk62) begin
    #1;
    if (rst_n && byte_count > 8) begin
      first_byte = word_data[7:0];
      for (int b = 0; b < 4; b++) begin
        expect_true(word_data[8*b +: 8] == 8'(first_byte + b),
                    $sformatf("byte %0d of the word is %0d after %0d", b, word_data[8*b +: 8],
                              first_byte));
        expect_true(word_err[8*b +: 8] == ~word_data[8*b +: 8],
                    $sformatf("error byte %0d does not pair with its data", b));
      end
      if (words_checked > 0) begin
        expect_true(first_byte == (previous_first + 4) % 256,
                    $sformatf("word starts with byte %0d after %0d", first_byte, previous_first));
      end
      previous_first = first_byte;
      words_checked++;
    end
  end

  initial begin
    rst_n = 1'b0;
    data8 = '0;
    err8  = '0;
    #1;
    expect_true(word_data == 0 && word_err == 0, "outputs not zero in reset");
    #20 rst_n = 1'b1;
    #(16 * 40);
    expect_true(words_checked >= 35, $sformatf("only %0d words checked", words_checked));
    $display("words checked = %0d", words_checked);
    $display("tb_deser failures = %0d", failures);
    $finish;
  end

endmodule
