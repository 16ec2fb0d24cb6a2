// Shared constants, register map and helpers of the lane logic
package rx_pkg;

  // register word addresses
  localparam logic [7:0] RegId          = 8'h00;
  localparam logic [7:0] RegControl     = 8'h01;
  localparam logic [7:0] RegStatus      = 8'h02;
  localparam logic [7:0] RegOvrCodes    = 8'h03;
  localparam logic [7:0] RegOvrTrim     = 8'h04;
  localparam logic [7:0] RegOvrPi       = 8'h05;
  localparam logic [7:0] RegCodes       = 8'h08;
  localparam logic [7:0] RegTrims       = 8'h09;
  localparam logic [7:0] RegPi          = 8'h0a;
  localparam logic [7:0] RegCdrFreq     = 8'h0b;
  localparam logic [7:0] RegCdrPhase    = 8'h0c;
  localparam logic [7:0] RegCheckErrors = 8'h10;
  localparam logic [7:0] RegCheckBitsLo = 8'h11;
  localparam logic [7:0] RegCheckBitsHi = 8'h12;
  localparam logic [7:0] RegCheckStatus = 8'h13;
  localparam logic [7:0] RegScanOffset  = 8'h18;
  localparam logic [7:0] RegScanThr     = 8'h19;
  localparam logic [7:0] RegScanWords   = 8'h1a;
  localparam logic [7:0] RegScanPoint   = 8'h1b;
  localparam logic [7:0] RegScanCount   = 8'h1c;
  localparam logic [7:0] RegSearchScore = 8'h20;  // four words, 0x20 to 0x23
  localparam logic [7:0] RegSearchEye   = 8'h24;  // four words, 0x24 to 0x27

  localparam logic [31:0] LogicId = 32'h5451_0001;

  // monitor offset in the lock step and mission mode, half a UI after data slicer 0
  localparam logic [6:0] EdgeOffset = 7'd32;

  // sequencer states as reported in the status register
  typedef enum logic [3:0] {
    SeqIdle    = 4'd0,
    SeqTrim    = 4'd1,
    SeqSettle  = 4'd2,
    SeqHeight  = 4'd3,
    SeqRight   = 4'd4,
    SeqLeft    = 4'd5,
    SeqNext    = 4'd6,
    SeqPick    = 4'd7,
    SeqRetrim  = 4'd8,
    SeqLock    = 4'd9,
    SeqMission = 4'd10
  } seq_state_e;

  // Next 32 bits of the sequence after a 31-bit history whose bit 30 is the latest bit. Bit 0 of
  // the result comes first. PRBS7 is x^7+x^6+1 and PRBS31 is x^31+x^28+1, both in Fibonacci form.
  // Both are worked out and the select comes last, so it stays out of the XOR chains.
  function automatic logic [31:0] prbs_word(input logic [30:0] history, input logic prbs31);
    logic [62:0] bits7, bits31;
    bits7  = {32'b0, history};
    bits31 = {32'b0, history};
    for (int m = 31; m < 63; m++) begin
      bits7[m]  = bits7[m-6] ^ bits7[m-7];
      bits31[m] = bits31[m-28] ^ bits31[m-31];
    end
    return prbs31 ? bits31[62:31] : bits7[62:31];
  endfunction

  // population counts as balanced trees, so a count costs a few adder levels, not a chain
  function automatic logic [2:0] popcount4(input logic [3:0] bits);
    return ({2'b0, bits[0]} + {2'b0, bits[1]}) + ({2'b0, bits[2]} + {2'b0, bits[3]});
  endfunction

  function automatic logic [4:0] popcount16(input logic [15:0] bits);
    logic [3:0] low, high;
    low  = {1'b0, popcount4(bits[3:0])} + {1'b0, popcount4(bits[7:4])};
    high = {1'b0, popcount4(bits[11:8])} + {1'b0, popcount4(bits[15:12])};
    return {1'b0, low} + {1'b0, high};
  endfunction

  // a word's phase vote from its early and late counts, +1 when early wins
  function automatic logic signed [1:0] vote_of(input logic [4:0] early_count,
                                               input logic [4:0] late_count);
    if (early_count > late_count) return 2'sd1;
    if (early_count < late_count) return -2'sd1;
    return 2'sd0;
  endfunction

  function automatic logic [5:0] popcount32(input logic [31:0] bits);
    return {1'b0, popcount16(bits[15:0])} + {1'b0, popcount16(bits[31:16])};
  endfunction

  // even and odd bit positions of a word (data slicer 0 and monitor, data slicer 1 and error 1)
  function automatic logic [15:0] even_bits(input logic [31:0] word);
    logic [15:0] bits;
    for (int i = 0; i < 16; i++) begin
      bits[i] = word[2*i];
    end
    return bits;
  endfunction

  function automatic logic [15:0] odd_bits(input logic [31:0] word);
    logic [15:0] bits;
    for (int i = 0; i < 16; i++) begin
      bits[i] = word[2*i+1];
    end
    return bits;
  endfunction

  // PI code to thermometer weight and phase enables {qb, ib, q, i}
  // Odd quadrants count down, so the weight takes code[5:0] alone.
  function automatic logic [31:0] pi_weight(input logic [5:0] code_low);
    logic [5:0] weight;
    logic [31:0] lines;
    weight = code_low[5] ? (6'd32 - {1'b0, code_low[4:0]}) : {1'b0, code_low[4:0]};
    for (int k = 0; k < 32; k++) begin
      lines[k] = (6'(k) < weight);
    end
    return lines;
  endfunction

  function automatic logic [3:0] pi_quad(input logic [1:0] quadrant);
    logic enable_i, enable_q;
    enable_i = (quadrant == 2'd0) || (quadrant == 2'd3);
    enable_q = !quadrant[1];
    return {!enable_q, !enable_i, enable_q, enable_i};
  endfunction

endpackage
