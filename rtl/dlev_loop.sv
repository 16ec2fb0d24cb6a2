// Data-level loop for threshold channel A
//
// Error slicer 1 runs at +dLev on the odd bits. For every odd bit whose data is 1, an error bit
// of 1 (sample above dLev) counts up and 0 counts down. The count moves the threshold by one code
// when it reaches +-Decimation and then restarts, so the threshold steps at most once a word.
module dlev_loop
  import rx_pkg::*;
#(
  parameter int unsigned Decimation = 32,
  parameter logic [6:0]  ThrMin     = 7'd1,
  parameter logic [6:0]  ThrMax     = 7'd63,
  parameter logic [6:0]  ThrReset   = 7'd8
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        enable_i,
  input  logic [31:0] word_data_i,
  input  logic [31:0] word_err_i,
  output logic [6:0]  thr_o
);

  localparam int CountWidth = $clog2(Decimation) + 3;

  logic [6:0]                   thr_q;
  logic signed [CountWidth-1:0] count_q;
  logic signed [6:0]            word_sum;
  logic signed [CountWidth-1:0] count_sum;

  // ones minus zeros of error slicer 1 over the odd data-1 bits of the word
  logic [15:0] data_odd, err_odd;
  logic [4:0]  above, used;

  assign data_odd = odd_bits(word_data_i);
  assign err_odd  = odd_bits(word_err_i);
  assign above    = popcount16(data_odd & err_odd);
  assign used     = popcount16(data_odd);
  assign word_sum = $signed({1'b0, above, 1'b0}) - $signed({2'b0, used});

  assign count_sum = count_q + CountWidth'(word_sum);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      thr_q   <= ThrReset;
      count_q <= '0;
    end else if (enable_i) begin
      if (count_sum >= $signed(CountWidth'(Decimation))) begin
        count_q <= '0;
        if (thr_q < ThrMax) begin
          thr_q <= thr_q + 7'd1;
        end
      end else if (count_sum <= -$signed(CountWidth'(Decimation))) begin
        count_q <= '0;
        if (thr_q > ThrMin) begin
          thr_q <= thr_q - 7'd1;
        end
      end else begin
        count_q <= count_sum;
      end
    end
  end

  assign thr_o = thr_q;

endmodule
