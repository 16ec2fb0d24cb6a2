// CDR lock detector
//
// Over each window of WindowWords words we sum the votes and count the non-zero ones. The loop
// is locked when the sum is within a tenth of the count, at least MinVotes votes were cast, the
// integral word moved by at most FreqSteady across the window, and neither the integral clamp nor
// the phase lead limit was hit. The PI code itself is not judged, because at 200 ppm it never
// stands still. The verdict is renewed at the end of every window. The inputs are registered
// first, because the vote arrives late in the word. Words in which the loop coasts (hold_i) do
// not count, so a window spans only words with a working detector.
module cdr_lock #(
  parameter int unsigned WindowWords = 1024,
  parameter int unsigned MinVotes    = 256,
  parameter int unsigned FreqSteady  = 2048,
  parameter int unsigned FreqWidth   = 18
) (
  input  logic                        clk_i,
  input  logic                        rst_ni,
  input  logic                        restart_i,
  input  logic                        hold_i,
  input  logic signed [1:0]           vote_i,
  input  logic signed [FreqWidth-1:0] freq_i,
  input  logic                        freq_sat_i,
  input  logic                        lead_sat_i,
  output logic                        locked_o
);

  localparam int CountWidth = $clog2(WindowWords);
  localparam int SumWidth   = CountWidth + 2;

  localparam logic signed [FreqWidth:0] SteadyLimit = (FreqWidth+1)'(FreqSteady);

  logic signed [1:0]           vote_q;
  logic signed [FreqWidth-1:0] freq_q;
  logic                        sat_q;
  logic                        hold_q;
  logic [CountWidth-1:0]       count_q;
  logic signed [SumWidth-1:0]  sum_q, sum_d;
  logic [SumWidth-1:0]         votes_q, votes_d;
  logic signed [FreqWidth-1:0] freq_start_q;
  logic                        saturated_q, saturated_d;
  logic                        locked_q;

  logic                        window_end;
  logic [SumWidth-1:0]         sum_magnitude;
  logic [SumWidth+3:0]         sum_times_ten;
  logic signed [FreqWidth:0]   freq_change;
  logic                        balanced, enough, steady;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      vote_q <= '0;
      freq_q <= '0;
      sat_q  <= 1'b0;
      hold_q <= 1'b0;
    end else begin
      vote_q <= vote_i;
      freq_q <= freq_i;
      sat_q  <= freq_sat_i || lead_sat_i;
      hold_q <= hold_i;
    end
  end

  assign sum_d       = sum_q + SumWidth'(vote_q);
  assign votes_d     = votes_q + SumWidth'(vote_q != 2'sd0);
  assign saturated_d = saturated_q || sat_q;
  assign window_end  = (count_q == CountWidth'(WindowWords - 1));

  // verdict of the window
  assign sum_magnitude  = sum_d[SumWidth-1] ? SumWidth'(-sum_d) : SumWidth'(sum_d);
  assign sum_times_ten  = ((SumWidth+4)'(sum_magnitude) << 3) + ((SumWidth+4)'(sum_magnitude) << 1);
  assign freq_change    = (FreqWidth+1)'(freq_q) - (FreqWidth+1)'(freq_start_q);
  assign balanced = sum_times_ten <= (SumWidth+4)'(votes_d);
  assign enough   = 32'(votes_d) >= MinVotes;
  assign steady   = (freq_change >= -SteadyLimit) && (freq_change <= SteadyLimit);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      count_q      <= '0;
      sum_q        <= '0;
      votes_q      <= '0;
      freq_start_q <= '0;
      saturated_q  <= 1'b0;
      locked_q     <= 1'b0;
    end else if (restart_i) begin
      count_q      <= '0;
      sum_q        <= '0;
      votes_q      <= '0;
      freq_start_q <= freq_q;
      saturated_q  <= 1'b0;
      locked_q     <= 1'b0;
    end else if (hold_q) begin
      // window paused
    end else if (window_end) begin
      count_q      <= '0;
      sum_q        <= '0;
      votes_q      <= '0;
      freq_start_q <= freq_q;
      saturated_q  <= 1'b0;
      locked_q     <= balanced && enough && steady && !saturated_d;
    end else begin
      count_q      <= count_q + 1'b1;
      sum_q        <= sum_d;
      votes_q      <= votes_d;
      saturated_q  <= saturated_d;
    end
  end

  assign locked_o = locked_q;

endmodule
