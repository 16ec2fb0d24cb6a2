// PI code to registered thermometer weights and phase enables
//
// The code moves at most one step a clock toward its target, the short way round the circle, and
// the weights and enables are registered straight from the new code. One step changes one weight
// line, and an enable pair only swaps on the step into or out of the code where its phase has
// zero weight, so no skew between wires can split an edge.
module pi_encoder
  import rx_pkg::*;
#(
  parameter logic [6:0] ResetCode = 7'd0
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [6:0]  target_i,
  output logic [6:0]  code_o,
  output logic [6:0]  code_next_o,
  output logic [31:0] weight_o,
  output logic [3:0]  quad_o
);

  logic [6:0]  code_q, code_d, distance;
  logic [31:0] weight_q;
  logic [3:0]  quad_q;

  assign distance = target_i - code_q;

  always_comb begin
    if (distance == '0) begin
      code_d = code_q;
    end else if (distance[6]) begin
      code_d = code_q - 7'd1;
    end else begin
      code_d = code_q + 7'd1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      code_q   <= ResetCode;
      weight_q <= pi_weight(ResetCode[5:0]);
      quad_q   <= pi_quad(ResetCode[6:5]);
    end else begin
      code_q   <= code_d;
      weight_q <= pi_weight(code_d[5:0]);
      quad_q   <= pi_quad(code_d[6:5]);
    end
  end

  assign code_o      = code_q;
  assign code_next_o = code_d;
  assign weight_o    = weight_q;
  assign quad_o      = quad_q;

endmodule
