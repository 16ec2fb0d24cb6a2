// Eye scan on the monitor slicer
//
// The scan walks threshold B and the monitor PI offset over a grid latched at the start, with
// the offset in the inner loop. At each point it waits for the monitor PI to reach the offset,
// lets SettleWords words pass, and counts the monitor's disagreements with data slicer 0 over
// the set number of words. The count is held with a ready flag until the register read
// acknowledges it, so the map is built by whoever reads it. Where the CDR runs on the edge
// detector the monitor is borrowed only while a point is measured, because the CDR coasts while
// the monitor is away. Between points it goes back to its trained place, and the next point waits
// until CentreWords edge votes have been cast.
module eye_scan
  import rx_pkg::*;
#(
  parameter int unsigned SettleWords = 4,
  parameter int unsigned CentreWords = 32
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        start_i,
  input  logic        abort_i,
  input  logic        allowed_i,
  input  logic [6:0]  offset_start_i,
  input  logic [6:0]  offset_stop_i,
  input  logic [5:0]  offset_step_i,
  input  logic [6:0]  thr_start_i,
  input  logic [6:0]  thr_stop_i,
  input  logic [6:0]  thr_step_i,
  input  logic [15:0] words_i,
  input  logic [31:0] word_data_i,
  input  logic [31:0] word_err_i,
  input  logic        offset_reached_i,
  input  logic        edge_wanted_i,
  input  logic        edge_ready_i,
  input  logic        ack_i,
  output logic        active_o,
  output logic        borrow_o,
  output logic [6:0]  offset_o,
  output logic [6:0]  thr_o,
  output logic        ready_o,
  output logic        done_o,
  output logic        refused_o,
  output logic [23:0] count_o
);

  typedef enum logic [1:0] {
    ScanIdle,
    ScanMeasure,
    ScanHold,
    ScanCentre
  } scan_state_e;

  localparam logic signed [7:0] OffsetLimit = 8'sd32;

  // a point counts at most 16 disagreements a word
  localparam int CountWidth = $clog2(16 * (2 ** $bits(words_i) - 1) + 1);

  scan_state_e state_q, state_d;
  logic signed [7:0] offset_q, offset_d, offset_start_q, offset_stop_q;
  logic signed [7:0] thr_q, thr_d, thr_stop_q;
  logic [5:0]        offset_step_q;
  logic [6:0]        thr_step_q;
  logic [15:0]       words_q;
  logic [16:0]       meas_words_q;
  logic [CountWidth-1:0] count_q;
  logic              done_q, done_d, refused_q, refused_d;
  logic              meas_restart;
  logic [5:0]        centre_words_q;

  // grid, offsets limited to +-32 codes and steps of at least one
  logic signed [7:0] offset_start_limited, offset_stop_limited;

  function automatic logic signed [7:0] limit_offset(input logic [6:0] offset);
    logic signed [7:0] wide;
    wide = 8'($signed(offset));
    if (wide > OffsetLimit) begin
      return OffsetLimit;
    end else if (wide < -OffsetLimit) begin
      return -OffsetLimit;
    end
    return wide;
  endfunction

  assign offset_start_limited = limit_offset(offset_start_i);
  assign offset_stop_limited  = limit_offset(offset_stop_i);

  // measurement
  logic [16:0] meas_end;
  logic        meas_counting, meas_done;
  logic [4:0]  word_disagree;

  assign meas_end      = 17'(SettleWords) + 17'((words_q == '0) ? 16'd1 : words_q);
  assign meas_counting = (meas_words_q >= 17'(SettleWords)) && (meas_words_q < meas_end);
  assign meas_done     = (meas_words_q == meas_end);
  assign word_disagree = popcount16(even_bits(word_data_i) ^ even_bits(word_err_i));

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      meas_words_q <= '0;
      count_q      <= '0;
    end else if (meas_restart || ((state_q == ScanMeasure) && !offset_reached_i)) begin
      meas_words_q <= '0;
      count_q      <= '0;
    end else if (state_q == ScanMeasure) begin
      if (!meas_done) begin
        meas_words_q <= meas_words_q + 1'b1;
      end
      if (meas_counting) begin
        count_q <= count_q + CountWidth'(word_disagree);
      end
    end
  end

  // edge votes between points
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      centre_words_q <= '0;
    end else if ((state_q != ScanCentre) || !edge_ready_i) begin
      centre_words_q <= '0;
    end else if (32'(centre_words_q) < CentreWords) begin
      centre_words_q <= centre_words_q + 6'd1;
    end
  end

  // next grid point
  logic signed [7:0] offset_next;
  logic signed [8:0] thr_next;

  assign offset_next = offset_q + 8'(offset_step_q);
  assign thr_next    = 9'(thr_q) + 9'(thr_step_q);

  always_comb begin
    state_d      = state_q;
    offset_d     = offset_q;
    thr_d        = thr_q;
    done_d       = done_q;
    refused_d    = refused_q;
    meas_restart = 1'b0;

    unique case (state_q)
      ScanIdle: ;

      ScanMeasure: begin
        if (meas_done) begin
          state_d = ScanHold;
        end
      end

      ScanHold: begin
        if (ack_i) begin
          meas_restart = 1'b1;
          state_d      = ScanCentre;
          if (offset_next <= offset_stop_q) begin
            offset_d = offset_next;
          end else if (thr_next <= 9'(thr_stop_q)) begin
            offset_d = offset_start_q;
            thr_d    = 8'(thr_next);
          end else begin
            done_d  = 1'b1;
            state_d = ScanIdle;
          end
        end
      end

      ScanCentre: begin
        meas_restart = 1'b1;
        if (!edge_wanted_i || (32'(centre_words_q) >= CentreWords)) begin
          state_d = ScanMeasure;
        end
      end

      default: state_d = ScanIdle;
    endcase

    if (abort_i) begin
      state_d = ScanIdle;
    end

    if (start_i) begin
      refused_d = !allowed_i;
      if (allowed_i) begin
        meas_restart = 1'b1;
        done_d       = 1'b0;
        offset_d     = offset_start_limited;
        thr_d        = 8'($signed(thr_start_i));
        state_d      = ScanMeasure;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q        <= ScanIdle;
      offset_q       <= '0;
      thr_q          <= '0;
      done_q         <= 1'b0;
      refused_q      <= 1'b0;
      offset_start_q <= '0;
      offset_stop_q  <= '0;
      offset_step_q  <= 6'd1;
      thr_stop_q     <= '0;
      thr_step_q     <= 7'd1;
      words_q        <= 16'd1;
    end else begin
      state_q   <= state_d;
      offset_q  <= offset_d;
      thr_q     <= thr_d;
      done_q    <= done_d;
      refused_q <= refused_d;
      if (start_i && allowed_i) begin
        offset_start_q <= offset_start_limited;
        offset_stop_q  <= offset_stop_limited;
        offset_step_q  <= (offset_step_i == '0) ? 6'd1 : offset_step_i;
        thr_stop_q     <= 8'($signed(thr_stop_i));
        thr_step_q     <= (thr_step_i == '0) ? 7'd1 : thr_step_i;
        words_q        <= words_i;
      end
    end
  end

  assign active_o  = (state_q != ScanIdle);
  assign borrow_o  = (state_q == ScanMeasure) || ((state_q != ScanIdle) && !edge_wanted_i);
  assign offset_o  = offset_q[6:0];
  assign thr_o     = thr_q[6:0];
  assign ready_o   = (state_q == ScanHold);
  assign done_o    = done_q;
  assign refused_o = refused_q;
  assign count_o   = $bits(count_o)'(count_q);

endmodule
