// Sign-sign Mueller-Muller phase detector on error slicer 1
//
// Error slicer 1 samples the odd bits at +dLev, so we use only odd bits k whose data is 1 and
// whose neighbours differ. Such a bit votes +1 when its error bit equals d[k-1] and -1 otherwise,
// which is sign(e[k]) * (d[k-1] - d[k+1]) / 2 with d in +-1; its mean follows h(+1) - h(-1). The
// word votes the sign of the sum, and +1 means we sample early. Bit 31 is left out because its
// later neighbour is in the next word.
module mm_detector
  import rx_pkg::*;
(
  input  logic [31:0]       word_data_i,
  input  logic [31:0]       word_err_i,
  output logic signed [1:0] vote_o
);

  logic [14:0] used, early, late;

  always_comb begin
    for (int j = 0; j < 15; j++) begin
      used[j]  = word_data_i[2*j+1] && (word_data_i[2*j] != word_data_i[2*j+2]);
      early[j] = used[j] && (word_err_i[2*j+1] == word_data_i[2*j]);
      late[j]  = used[j] && (word_err_i[2*j+1] != word_data_i[2*j]);
    end
  end

  logic [4:0] early_count, late_count;

  assign early_count = popcount16({1'b0, early});
  assign late_count  = popcount16({1'b0, late});

  assign vote_o = vote_of(early_count, late_count);

endmodule
