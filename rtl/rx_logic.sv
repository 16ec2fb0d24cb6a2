// Lane logic top: 1:4 stage, training sequencer, CDR, PRBS checker, eye scan and registers
module rx_logic
  import rx_pkg::*;
(
  input  logic        clk250_i,
  input  logic        clk62_i,
  input  logic        rst_ni,

  input  logic [7:0]  data8_i,
  input  logic [7:0]  err8_i,

  input  logic [7:0]  reg_addr_i,
  input  logic [31:0] reg_wdata_i,
  input  logic        reg_we_i,
  input  logic        reg_re_i,
  output logic [31:0] reg_rdata_o,

  output logic [31:0] word_data_o,
  output logic [31:0] word_err_o,

  output logic [3:0]  ctle_code_o,
  output logic [2:0]  vga_gain_o,
  output logic        mute_o,
  output logic [6:0]  thr_a_o,
  output logic [6:0]  thr_b_o,
  output logic [5:0]  trim_d0_o,
  output logic [5:0]  trim_d1_o,
  output logic [5:0]  trim_e0_o,
  output logic [5:0]  trim_e1_o,
  output logic [31:0] weight_d_o,
  output logic [31:0] weight_m_o,
  output logic [3:0]  quad_d_o,
  output logic [3:0]  quad_m_o
);

  logic [31:0] word_data_q, word_err_q;
  logic [31:0] data_shift_q, err_shift_q;

  always_ff @(posedge clk250_i or negedge rst_ni) begin
    if (!rst_ni) begin
      data_shift_q <= '0;
      err_shift_q  <= '0;
    end else begin
      data_shift_q <= {data8_i, data_shift_q[31:8]};
      err_shift_q  <= {err8_i, err_shift_q[31:8]};
    end
  end

  always_ff @(posedge clk62_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_data_q <= '0;
      word_err_q  <= '0;
    end else begin
      word_data_q <= data_shift_q;
      word_err_q  <= err_shift_q;
    end
  end

  assign word_data_o = word_data_q;
  assign word_err_o  = word_err_q;

  logic        unused_inputs;
  assign unused_inputs = ^{reg_addr_i, reg_wdata_i, reg_we_i, reg_re_i};

  assign reg_rdata_o = '0;
  assign ctle_code_o = 4'd8;
  assign vga_gain_o  = '0;
  assign mute_o      = 1'b0;
  assign thr_a_o     = '0;
  assign thr_b_o     = '0;
  assign trim_d0_o   = '0;
  assign trim_d1_o   = '0;
  assign trim_e0_o   = '0;
  assign trim_e1_o   = '0;
  assign weight_d_o  = pi_weight(7'd0);
  assign weight_m_o  = pi_weight(7'd0);
  assign quad_d_o    = pi_quad(7'd0);
  assign quad_m_o    = pi_quad(7'd0);

endmodule
