`timescale 1ps/1ps
// Sequencer of the kokinj logic: start-up, band search, injection, tracking and hops.
module kokinj_seq #(
  parameter int BIAS_CYCLES   = 8,      // 32 ns for the bias and the ring to start
  parameter int INJECT_CYCLES = 4       // injection alone before tracking starts
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       warm,               // the table is valid
  input  logic [4:0] ratio_reg,          // the RATIO register
  input  logic [8:0] fresh,              // each entry's drift conversion is current
  input  logic       band_done,
  input  logic       loss,               // loss of lock (kokinj_lock)
  output logic [2:0] state,
  output logic [4:0] ratio_cur,          // the ratio in use
  output logic       band_start,         // this clock's edge enters BAND
  output logic       band_all,           // with band_start: every ratio (cold) or ratio_cur only
  output logic       hop,                // pulse: ratio_cur changed in TRACK
  output logic       track_start,        // pulse: TRACK entered
  output logic       drift_load,         // pulse: load the drift accumulator ...
  output logic       drift_load_saved,   // ... from DRIFT0 (1) or with zero (0)
  output logic       hop_pending
);
  localparam logic [2:0] S_OFF = 3'd0, S_BIAS = 3'd1, S_BAND = 3'd2, S_INJECT = 3'd3,
                         S_TRACK = 3'd4;
  localparam int TW = 4;

  logic [TW-1:0] timer;
  logic [3:0]    target_idx;
  logic          target_fresh, ratio_moves;

  assign target_idx   = 4'(ratio_reg - 5'd8);
  assign target_fresh = fresh[target_idx];
  // A new ratio is taken once the drift conversion for its entry is current; in TRACK that
  // is a hop. During BAND the ratio in use stays until the search ends.
  assign ratio_moves  = (ratio_reg != ratio_cur) && target_fresh && (state != S_BAND)
                        && !(state == S_TRACK && loss);
  assign hop_pending  = (state == S_TRACK) && (ratio_reg != ratio_cur);
  // BAND starts at the edge where the state enters it, so the band search's codes leave the
  // output register one clock later, as every other state's do
  assign band_all     = en && (state == S_BIAS) && (timer == '0) && !warm;
  assign band_start   = band_all || (en && (state == S_TRACK) && loss);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state            <= S_OFF;
      ratio_cur        <= 5'd16;
      timer            <= '0;
      hop              <= 1'b0;
      track_start      <= 1'b0;
      drift_load       <= 1'b0;
      drift_load_saved <= 1'b0;
    end else begin
      hop         <= 1'b0;
      track_start <= 1'b0;
      drift_load  <= 1'b0;
      if (ratio_moves) ratio_cur <= ratio_reg;

      if (!en) state <= S_OFF;
      else case (state)
        S_OFF: begin
          state            <= S_BIAS;
          timer            <= TW'(BIAS_CYCLES - 1);
          drift_load       <= 1'b1;
          drift_load_saved <= warm;
        end
        S_BIAS:
          if (timer != '0) timer <= timer - 1'b1;
          else if (!warm) state <= S_BAND;
          else if (ratio_reg == ratio_cur && fresh[4'(ratio_cur - 5'd8)]) begin
            state <= S_INJECT;
            timer <= TW'(INJECT_CYCLES - 1);
          end
        S_BAND:
          if (band_done) begin
            // the search wrote new base codes: the drift starts again from zero
            state            <= S_BIAS;
            timer            <= TW'(BIAS_CYCLES - 1);
            drift_load       <= 1'b1;
            drift_load_saved <= 1'b0;
          end
        S_INJECT:
          if (timer != '0) timer <= timer - 1'b1;
          else begin
            state       <= S_TRACK;
            track_start <= 1'b1;
          end
        S_TRACK:
          if (loss) state <= S_BAND;
          else if (ratio_moves) hop <= 1'b1;
        default: state <= S_OFF;
      endcase
    end
endmodule
