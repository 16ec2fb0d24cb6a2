// PRBS7 and PRBS31 generator, 32 bits a word, bit 0 first
module prbs_gen
  import rx_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        prbs31_i,
  input  logic        advance_i,
  input  logic        load_i,
  input  logic [30:0] seed_i,    // history to continue from, bit 30 the latest
  output logic [31:0] word_o     // the word that follows the present history
);

  logic [30:0] history_q;

  assign word_o = prbs_word(history_q, prbs31_i);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q <= '1;
    end else if (load_i) begin
      history_q <= seed_i;
    end else if (advance_i) begin
      history_q <= word_o[31:1];
    end
  end

endmodule
