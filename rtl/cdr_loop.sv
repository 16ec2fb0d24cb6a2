// Second-order loop from the phase votes to the data PI code
//
// The phase accumulator covers the 128-code circle with FracBits below one code. The proportional
// path adds a quarter code a vote at tracking gain, the integral word adds its frequency every
// word and is held within +-FreqLimit (400 ppm by default). The target code is the integer part of
// the new phase, and the PI encoder follows it by at most one code a word. The phase is kept within
// LeadLimit codes of the PI's code, so that a slewing code never loses the accumulator round the
// circle; the lead flag tells the lock detector when that happens.
module cdr_loop #(
  parameter int unsigned FracBits       = 16,
  parameter int unsigned FreqWidth      = 18,
  parameter int unsigned AcqPropShift   = 15,
  parameter int unsigned TrackPropShift = 14,
  parameter int unsigned AcqIntShift    = 7,
  parameter int unsigned TrackIntShift  = 4,
  parameter int unsigned FreqLimit      = 53687,
  parameter int unsigned LeadLimit      = 2,
  parameter logic [6:0]  ResetCode      = 7'd0,
  localparam int unsigned PhaseWidth    = 7 + FracBits
) (
  input  logic                        clk_i,
  input  logic                        rst_ni,
  input  logic signed [1:0]           vote_i,
  input  logic                        freeze_i,
  input  logic                        track_i,
  input  logic                        manual_i,
  input  logic [6:0]                  manual_code_i,
  input  logic [6:0]                  code_i,
  output logic [6:0]                  target_o,
  output logic [PhaseWidth-1:0]       phase_o,
  output logic signed [FreqWidth-1:0] freq_o,
  output logic                        freq_sat_o,
  output logic                        lead_sat_o
);

  localparam logic signed [FreqWidth-1:0]  FreqMax = FreqWidth'(FreqLimit);
  localparam logic signed [PhaseWidth-1:0] LeadMax = PhaseWidth'(LeadLimit) <<< FracBits;

  logic [PhaseWidth-1:0]        phase_q, phase_d;
  logic signed [FreqWidth-1:0]  freq_q, freq_d;
  logic [PhaseWidth-1:0]        prop_step, phase_sum, code_phase;
  logic signed [FreqWidth:0]    int_step, freq_sum;
  logic signed [PhaseWidth-1:0] lead;

  // loop gains
  always_comb begin
    prop_step = '0;
    int_step  = '0;
    if (vote_i != 2'sd0) begin
      prop_step = track_i ? (PhaseWidth'(1) << TrackPropShift) : (PhaseWidth'(1) << AcqPropShift);
      int_step  = track_i ? ((FreqWidth+1)'(1) <<< TrackIntShift) :
                            ((FreqWidth+1)'(1) <<< AcqIntShift);
      if (vote_i < 2'sd0) begin
        prop_step = -prop_step;
        int_step  = -int_step;
      end
    end
  end

  // phase and frequency updates
  assign phase_sum  = phase_q + prop_step + PhaseWidth'(freq_q);
  assign code_phase = {code_i, FracBits'(0)};
  assign lead       = $signed(phase_sum - code_phase);
  assign freq_sum   = (FreqWidth+1)'(freq_q) + int_step;

  always_comb begin
    if (freq_sum > (FreqWidth+1)'(FreqMax)) begin
      freq_d = FreqMax;
    end else if (freq_sum < -(FreqWidth+1)'(FreqMax)) begin
      freq_d = -FreqMax;
    end else begin
      freq_d = FreqWidth'(freq_sum);
    end
  end

  always_comb begin
    lead_sat_o = 1'b0;
    phase_d    = phase_sum;
    if (lead > LeadMax) begin
      phase_d    = code_phase + LeadMax;
      lead_sat_o = 1'b1;
    end else if (lead < -LeadMax) begin
      phase_d    = code_phase - LeadMax;
      lead_sat_o = 1'b1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q <= {ResetCode, FracBits'(0)};
      freq_q  <= '0;
    end else if (manual_i) begin
      phase_q <= {manual_code_i, FracBits'(0)};
    end else if (!freeze_i) begin
      phase_q <= phase_d;
      freq_q  <= freq_d;
    end
  end

  always_comb begin
    if (manual_i) begin
      target_o = manual_code_i;
    end else if (freeze_i) begin
      target_o = phase_q[PhaseWidth-1 -: 7];
    end else begin
      target_o = phase_sum[PhaseWidth-1 -: 7];
    end
  end

  assign phase_o    = phase_q;
  assign freq_o     = freq_q;
  assign freq_sat_o = (freq_q == FreqMax) || (freq_q == -FreqMax);

endmodule
