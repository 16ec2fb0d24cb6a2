// Self-aligning PRBS7/PRBS31 checker
//
// We seed a local generator with the last 31 bits of a received word, and accept the seed once
// the next VerifyWords words match it exactly. After that the generator runs free, so an error
// is counted once, in the bit where it arrives. LossWords words in a row with more than
// LossBitLimit errors each send the checker back to seeding, and the loss is counted.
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
  logic [3:0]  run_q, run_d;
  logic        prbs31_q;
  logic [31:0] errors_q, errors_d;
  logic [47:0] bits_q, bits_d;
  logic [7:0]  losses_q, losses_d;

  logic [31:0] expected;
  logic        load, advance;
  logic [30:0] seed;
  logic        seed_ok;
  logic [5:0]  word_errors;
  logic [32:0] errors_sum;
  logic [48:0] bits_sum;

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
  assign seed        = word_i[31:1];
  assign seed_ok     = prbs31_i ? |seed : |seed[30:24];
  assign word_errors = popcount32(word_i ^ expected);
  assign errors_sum  = {1'b0, errors_q} + {27'b0, word_errors};
  assign bits_sum    = {1'b0, bits_q} + 49'd32;

  always_comb begin
    state_d  = state_q;
    run_d    = run_q;
    errors_d = errors_q;
    bits_d   = bits_q;
    losses_d = losses_q;
    load     = 1'b0;
    advance  = 1'b0;

    unique case (state_q)
      CheckHunt: begin
        if (seed_ok) begin
          load    = 1'b1;
          run_d   = '0;
          state_d = CheckVerify;
        end
      end

      CheckVerify: begin
        if (word_errors == '0) begin
          advance = 1'b1;
          run_d   = run_q + 4'd1;
          if (32'(run_q) + 1 >= VerifyWords) begin
            run_d   = '0;
            state_d = CheckAligned;
          end
        end else begin
          load    = seed_ok;
          run_d   = '0;
          if (!seed_ok) begin
            state_d = CheckHunt;
          end
        end
      end

      CheckAligned: begin
        advance  = 1'b1;
        errors_d = errors_sum[32] ? '1 : errors_sum[31:0];
        bits_d   = bits_sum[48] ? '1 : bits_sum[47:0];
        if (32'(word_errors) > LossBitLimit) begin
          run_d = run_q + 4'd1;
          if (32'(run_q) + 1 >= LossWords) begin
            run_d    = '0;
            losses_d = (losses_q == '1) ? losses_q : losses_q + 8'd1;
            state_d  = CheckHunt;
          end
        end else begin
          run_d = '0;
        end
      end

      default: state_d = CheckHunt;
    endcase

    if (!enable_i || (prbs31_i != prbs31_q)) begin
      state_d  = CheckHunt;
      run_d    = '0;
      errors_d = errors_q;
      bits_d   = bits_q;
      losses_d = losses_q;
      load     = 1'b0;
      advance  = 1'b0;
    end

    if (clear_i) begin
      state_d  = CheckHunt;
      run_d    = '0;
      errors_d = '0;
      bits_d   = '0;
      losses_d = '0;
      load     = 1'b0;
      advance  = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q  <= CheckHunt;
      run_q    <= '0;
      prbs31_q <= 1'b0;
      errors_q <= '0;
      bits_q   <= '0;
      losses_q <= '0;
    end else begin
      state_q  <= state_d;
      run_q    <= run_d;
      prbs31_q <= prbs31_i;
      errors_q <= errors_d;
      bits_q   <= bits_d;
      losses_q <= losses_d;
    end
  end

  assign aligned_o = (state_q == CheckAligned);
  assign errors_o  = errors_q;
  assign bits_o    = bits_q;
  assign losses_o  = losses_q;

endmodule
