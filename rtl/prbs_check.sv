// Self-aligning PRBS7/PRBS31 checker
//
// We seed a local generator with the last 31 bits of a received word, and accept the seed once
// the next VerifyWords words match it exactly. After that the generator runs free, so an error
// is counted once, in the bit where it arrives. LossWords words in a row with more than
// LossBitLimit errors each send the checker back to seeding, and the loss is counted. The
// mismatch of a word is registered before it is counted, so counts and loss lag a word.
module prbs_check
  import rx_pkg::*;
#(
  parameter int unsigned VerifyWords  = 2,
  parameter int unsigned LossBitLimit = 8,
  parameter int unsigned LossWords    = 4
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        enable_i,
  input  logic        clear_i,
  input  logic        prbs31_i,
  input  logic [31:0] word_i,
  output logic        aligned_o,
  output logic [31:0] errors_o,
  output logic [47:0] bits_o,
  output logic [7:0]  losses_o
);

  typedef enum logic [1:0] {
    CheckHunt,
    CheckVerify,
    CheckAligned
  } check_state_e;

  check_state_e state_q, state_d;
  logic [3:0]  verify_q, verify_d, bad_q, bad_d;
  logic        prbs31_q;
  logic [31:0] mismatch_q;
  logic        counted_q;
  logic [5:0]  word_errors_q;
  logic        word_counted_q;
  logic [31:0] errors_q;
  logic [47:0] bits_q;
  logic [7:0]  losses_q;

  logic [31:0] expected, mismatch;
  logic        load, advance, clean;
  logic [30:0] seed;
  logic        seed_ok, bad, lost, restart;

  prbs_gen u_reference (
    .clk_i,
    .rst_ni,
    .prbs31_i,
    .advance_i (advance),
    .load_i    (load),
    .seed_i    (seed),
    .word_o    (expected)
  );

  // An all-zero history is the generator's fixed point, so a dead line must not seed it.
  assign seed     = word_i[31:1];
  assign seed_ok  = prbs31_i ? |seed : |seed[30:24];
  assign mismatch = word_i ^ expected;
  assign clean    = (mismatch == '0);
  assign restart  = clear_i || !enable_i || (prbs31_i != prbs31_q);

  // loss: LossWords counted words in a row with too many errors
  assign bad   = word_counted_q && (32'(word_errors_q) > LossBitLimit);
  assign bad_d = bad ? bad_q + 4'd1 : (word_counted_q ? '0 : bad_q);
  assign lost  = bad && (32'(bad_d) >= LossWords);

  always_comb begin
    state_d  = state_q;
    verify_d = '0;
    load     = 1'b0;
    advance  = 1'b0;

    unique case (state_q)
      CheckHunt: begin
        if (seed_ok) begin
          load    = 1'b1;
          state_d = CheckVerify;
        end
      end

      CheckVerify: begin
        if (clean) begin
          advance  = 1'b1;
          verify_d = verify_q + 4'd1;
          if (32'(verify_d) >= VerifyWords) begin
            state_d = CheckAligned;
          end
        end else begin
          load = seed_ok;
          if (!seed_ok) begin
            state_d = CheckHunt;
          end
        end
      end

      CheckAligned: begin
        advance = 1'b1;
        if (lost) begin
          state_d = CheckHunt;
        end
      end

      default: state_d = CheckHunt;
    endcase

    if (restart) begin
      state_d = CheckHunt;
      load    = 1'b0;
      advance = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q        <= CheckHunt;
      verify_q       <= '0;
      bad_q          <= '0;
      prbs31_q       <= 1'b0;
      mismatch_q     <= '0;
      counted_q      <= 1'b0;
      word_errors_q  <= '0;
      word_counted_q <= 1'b0;
      losses_q       <= '0;
    end else begin
      state_q        <= state_d;
      verify_q       <= verify_d;
      bad_q          <= (lost || restart) ? '0 : bad_d;
      prbs31_q       <= prbs31_i;
      mismatch_q     <= mismatch;
      counted_q      <= (state_q == CheckAligned) && !restart;
      word_errors_q  <= popcount32(mismatch_q);
      word_counted_q <= counted_q && !restart;
      if (clear_i) begin
        losses_q <= '0;
      end else if (lost && !restart && (losses_q != '1)) begin
        losses_q <= losses_q + 8'd1;
      end
    end
  end

  // counters, saturating
  logic [32:0] errors_sum;
  logic [48:0] bits_sum;

  assign errors_sum = {1'b0, errors_q} + {27'b0, word_errors_q};
  assign bits_sum   = {1'b0, bits_q} + 49'd32;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      errors_q <= '0;
      bits_q   <= '0;
    end else if (clear_i) begin
      errors_q <= '0;
      bits_q   <= '0;
    end else if (word_counted_q) begin
      errors_q <= errors_sum[32] ? '1 : errors_sum[31:0];
      bits_q   <= bits_sum[48] ? '1 : bits_sum[47:0];
    end
  end

  assign aligned_o = (state_q == CheckAligned);
  assign errors_o  = errors_q;
  assign bits_o    = bits_q;
  assign losses_o  = losses_q;

endmodule
