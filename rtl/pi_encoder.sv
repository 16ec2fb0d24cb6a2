// PI code to registered thermometer weights and phase enables
//
// The code moves at most one step a clock toward its target, the short way round the circle, and
// the weights and enables are registered along with the new code. One step changes one weight
// line, and an enable pair only swaps on the step into or out of the code where its phase has
// zero weight, so no skew between wires can split an edge. The target comes as three candidates
// and a late select (the CDR's vote, or the data PI's step for the monitor), so the encoder
// decodes every candidate from registers and the select only picks the result.
module pi_encoder
  import rx_pkg::*;
#(
  parameter logic [6:0] ResetCode = 7'd0
) (
  input  logic            clk_i,
  input  logic            rst_ni,
  input  logic [2:0][6:0] targets_i,
  input  logic [1:0]      select_i,
  output logic [6:0]      code_o,
  output logic [1:0]      step_o,    // 0 one code down, 1 none, 2 one code up
  output logic [31:0]     weight_o,
  output logic [3:0]      quad_o
);

  logic [6:0]  code_q, code_d;
  logic [31:0] weight_q, weight_d;
  logic [3:0]  quad_q, quad_d;

  // the three codes within a step, decoded ahead
  logic [6:0]  near_code [3];
  logic [31:0] near_weight [3];
  logic [3:0]  near_quad [3];

  // A step moves the thermometer by one line, so the neighbours' weights are shifts of the
  // registered one. The weight rises from codes 0 to 32 of each half circle and falls after.
  logic rising_up, rising_down;

  assign rising_up   = !code_q[5];
  assign rising_down = (code_q[5:0] == 6'd0) || (code_q[5:0] > 6'd32);

  always_comb begin
    near_code[0] = code_q - 7'd1;
    near_code[1] = code_q;
    near_code[2] = code_q + 7'd1;
    near_weight[0] = rising_down ? {weight_q[30:0], 1'b1} : {1'b0, weight_q[31:1]};
    near_weight[1] = weight_q;
    near_weight[2] = rising_up ? {weight_q[30:0], 1'b1} : {1'b0, weight_q[31:1]};
    for (int n = 0; n < 3; n++) begin
      near_quad[n] = pi_quad(near_code[n][6:5]);
    end
  end

  // the step toward each candidate target
  logic [1:0] candidate_step [3];
  logic [6:0] distance [3];

  always_comb begin
    for (int c = 0; c < 3; c++) begin
      distance[c] = targets_i[c] - code_q;
      if (distance[c] == '0) begin
        candidate_step[c] = 2'd1;
      end else if (distance[c][6]) begin
        candidate_step[c] = 2'd0;
      end else begin
        candidate_step[c] = 2'd2;
      end
    end
  end

  logic [1:0] step;

  assign step     = (select_i > 2'd2) ? 2'd1 : candidate_step[select_i];
  assign code_d   = near_code[step];
  assign weight_d = near_weight[step];
  assign quad_d   = near_quad[step];

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      code_q   <= ResetCode;
      weight_q <= pi_weight(ResetCode[5:0]);
      quad_q   <= pi_quad(ResetCode[6:5]);
    end else begin
      code_q   <= code_d;
      weight_q <= weight_d;
      quad_q   <= quad_d;
    end
  end

  assign code_o   = code_q;
  assign step_o   = step;
  assign weight_o = weight_q;
  assign quad_o   = quad_q;

endmodule
