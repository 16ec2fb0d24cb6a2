// Bang-bang edge phase detector on the monitor slicer
//
// In mission mode the monitor sits half a UI (32 codes) after data slicer 0 at threshold 0, so
// each even bit's monitor sample lands on the crossing into the odd bit after it. Where those two
// bits differ, a monitor sample that still shows the even bit means the crossing comes later than
// we think, so we sample early and vote +1; the word votes the sign of the sum. Unlike the
// Mueller-Muller vote this one has gain on a limited eye's flat top, and it settles with the
// even bits half a UI before the crossing, in the middle of the eye at threshold 0.
module edge_detector
  import rx_pkg::*;
(
  input  logic [31:0]       word_data_i,
  input  logic [31:0]       word_err_i,
  output logic signed [1:0] vote_o
);

  logic [15:0] used, early, late;

  always_comb begin
    for (int j = 0; j < 16; j++) begin
      used[j]  = word_data_i[2*j] != word_data_i[2*j+1];
      early[j] = used[j] && (word_err_i[2*j] == word_data_i[2*j]);
      late[j]  = used[j] && (word_err_i[2*j] != word_data_i[2*j]);
    end
  end

  logic [4:0] early_count, late_count;

  assign early_count = popcount16(early);
  assign late_count  = popcount16(late);

  assign vote_o = vote_of(early_count, late_count);

endmodule
