// Second-order loop from the phase votes to the data PI code
//
// The phase covers the 128-code circle with FracBits below one code. Each word the proportional
// path adds a quarter code a vote at tracking gain, and the integral word adds its frequency; the
// integral word is held within +-FreqLimit (400 ppm by default). The PI encoder follows the
// integer part of the phase by at most one code a word. The phase is kept within LeadLimit codes
// of the PI's code, so that a slewing code never loses it round the circle, and the lead flag
// tells the lock detector when that happens.
//
// The target for each vote is only a proportional step away from the phase register, and the
// encoder gets all three targets for the vote to pick from, which keeps the adders off the path
// from the word to the weights. The frequency joins the phase one word after it is updated, and
// every sum is formed from registers side by side.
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
  output logic [2:0][6:0]             targets_o,  // for a late vote, none, an early vote
  output logic [1:0]                  pick_o,
  output logic [PhaseWidth-1:0]       phase_o,
  output logic signed [FreqWidth-1:0] freq_o,
  output logic                        freq_sat_o,
  output logic                        lead_sat_o
);

  localparam logic signed [FreqWidth-1:0]  FreqMax = FreqWidth'(FreqLimit);
  localparam logic signed [PhaseWidth-1:0] LeadMax = PhaseWidth'(LeadLimit) <<< FracBits;

  logic [PhaseWidth-1:0]       phase_q;
  logic signed [FreqWidth-1:0] freq_q;

  logic [PhaseWidth-1:0]     prop_step, code_phase;
  logic signed [FreqWidth:0] int_step;

  assign prop_step  = track_i ? (PhaseWidth'(1) << TrackPropShift) :
                                (PhaseWidth'(1) << AcqPropShift);
  assign int_step   = track_i ? ((FreqWidth+1)'(1) <<< TrackIntShift) :
                                ((FreqWidth+1)'(1) <<< AcqIntShift);
  assign code_phase = {code_i, FracBits'(0)};

  // sums from registers
  logic [PhaseWidth-1:0] phase_freq, lead_base, clamp_high, clamp_low;

  assign phase_freq = phase_q + PhaseWidth'(freq_q);
  assign lead_base  = phase_q - code_phase;
  assign clamp_high = code_phase + LeadMax + PhaseWidth'(freq_q);
  assign clamp_low  = code_phase - LeadMax + PhaseWidth'(freq_q);

  // candidate 0 for a late vote (-1), 1 for none, 2 for an early vote (+1)
  logic [PhaseWidth-1:0]        stepped [3];
  logic [PhaseWidth-1:0]        advanced [3];
  logic signed [PhaseWidth-1:0] lead [3];
  logic signed [FreqWidth:0]    freq_sum [3];
  logic signed [FreqWidth-1:0]  freq_next [3];
  logic [PhaseWidth-1:0]        phase_next [3];
  logic [2:0]                   lead_next;
  logic [2:0][6:0]              target_next;

  always_comb begin
    stepped[0]  = phase_q - prop_step;
    stepped[1]  = phase_q;
    stepped[2]  = phase_q + prop_step;
    advanced[0] = phase_freq - prop_step;
    advanced[1] = phase_freq;
    advanced[2] = phase_freq + prop_step;
    lead[0]     = $signed(lead_base - prop_step);
    lead[1]     = $signed(lead_base);
    lead[2]     = $signed(lead_base + prop_step);
    freq_sum[0] = (FreqWidth+1)'(freq_q) - int_step;
    freq_sum[1] = (FreqWidth+1)'(freq_q);
    freq_sum[2] = (FreqWidth+1)'(freq_q) + int_step;

    for (int v = 0; v < 3; v++) begin
      target_next[v] = stepped[v][PhaseWidth-1 -: 7];

      lead_next[v]  = 1'b1;
      if (lead[v] > LeadMax) begin
        phase_next[v] = clamp_high;
      end else if (lead[v] < -LeadMax) begin
        phase_next[v] = clamp_low;
      end else begin
        phase_next[v] = advanced[v];
        lead_next[v]  = 1'b0;
      end

      if (freq_sum[v] > (FreqWidth+1)'(FreqMax)) begin
        freq_next[v] = FreqMax;
      end else if (freq_sum[v] < -(FreqWidth+1)'(FreqMax)) begin
        freq_next[v] = -FreqMax;
      end else begin
        freq_next[v] = FreqWidth'(freq_sum[v]);
      end
    end
  end

  logic [1:0] pick;

  assign pick       = (vote_i > 2'sd0) ? 2'd2 : (vote_i < 2'sd0) ? 2'd0 : 2'd1;
  assign lead_sat_o = lead_next[pick] && !freeze_i && !manual_i;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q <= {ResetCode, FracBits'(0)};
      freq_q  <= '0;
    end else if (manual_i) begin
      phase_q <= {manual_code_i, FracBits'(0)};
    end else if (!freeze_i) begin
      phase_q <= phase_next[pick];
      freq_q  <= freq_next[pick];
    end
  end

  always_comb begin
    for (int v = 0; v < 3; v++) begin
      if (manual_i) begin
        targets_o[v] = manual_code_i;
      end else if (freeze_i) begin
        targets_o[v] = phase_q[PhaseWidth-1 -: 7];
      end else begin
        targets_o[v] = target_next[v];
      end
    end
  end

  assign pick_o     = pick;
  assign phase_o    = phase_q;
  assign freq_o     = freq_q;
  assign freq_sat_o = (freq_q == FreqMax) || (freq_q == -FreqMax);

endmodule
