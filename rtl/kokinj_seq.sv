`timescale 1ps/1ps
// Sequencer of the kokinj logic: start-up, searches, injection, tracking and hops.
module kokinj_seq #(
  parameter int BIAS_CYCLES   = 8,      // 32 ns for the bias and the ring to start
  parameter int INJECT_CYCLES = 4       // injection alone before tracking starts
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       warm,               // the table is valid
  input  logic       dual_mode,          // the DUAL register
  input  logic [4:0] ratio_reg,          // the RATIO register
  input  logic [8:0] fresh,              // each entry's drift conversion is current
  input  logic [8:0] trim_found,
  input  logic       skew_found,
  input  logic       band_done,
  input  logic       band_fail,
  input  logic       search_done,        // trim or skew search
  input  logic       search_not_found,   // with search_done: no trim for any tap
  input  logic       loss,               // loss of lock (kokinj_lock)
  input  logic       recentre_due,       // D has moved past the trigger since the trim
  input  logic       div_edge,           // a division boundary since the last clock
  input  logic       blank,              // the lock windows are blanked
  output logic [2:0] state,
  output logic [4:0] ratio_cur,          // the ratio in use
  output logic       band_start,         // pulse
  output logic       band_keep,          // with band_start: keep the base codes
  output logic       band_speed,         // with band_start: count the speed, choose widths
  output logic       band_speed_all,     // with band_speed: every entry's width (a cold start)
  output logic       band_recentre,      // with band_start: count at the codes in use, correct D
  output logic       recentre_start,     // pulse: a re-centring began
  output logic       search_start,       // pulse
  output logic       trim_we,            // pulse: the trim search's trim and tap for ratio_cur
  output logic       trim_fail,          // pulse: the trim search found no null; HALT
  output logic       skew_we,            // pulse: the skew search's result
  output logic       hop,                // pulse: ratio_cur changed in TRACK
  output logic       track_start,        // pulse: TRACK entered
  output logic       drift_load,         // pulse: load the drift accumulator ...
  output logic       drift_load_saved,   // ... from DRIFT0 (1) or with zero (0)
  output logic       sweep_done,         // pulse: a cold start searched every ratio
  output logic       hop_pending
);
  localparam logic [2:0] S_OFF = 3'd0, S_BIAS = 3'd1, S_BAND = 3'd2, S_INJECT = 3'd3,
                         S_TRACK = 3'd4, S_TRIM = 3'd5, S_SKEW = 3'd6, S_HALT = 3'd7;
  localparam int TW = 4;

  logic [TW-1:0] timer;
  logic [3:0]    cur_idx, target_idx;
  logic          sweep;                  // a cold start: every ratio from 8 up
  logic          armed;                  // the search of this state has started
  logic          ratio_moves;
  logic          retrim;                 // a re-centring: its trim search still to come

  assign cur_idx     = 4'(ratio_cur - 5'd8);
  assign target_idx  = 4'(ratio_reg - 5'd8);
  // a new ratio is taken once its entry's conversion is current; in TRACK that is a hop; a
  // re-centring keeps its ratio until its trim search has ended
  assign ratio_moves = (ratio_reg != ratio_cur) && fresh[target_idx] &&
                       ((state == S_OFF) || (state == S_BIAS && !sweep && !retrim) ||
                        (state == S_TRACK && !loss));
  assign hop_pending = (state == S_TRACK) && (ratio_reg != ratio_cur);
  assign trim_we     = (state == S_TRIM) && armed && search_done && !search_not_found;
  assign trim_fail   = (state == S_TRIM) && armed && search_done && search_not_found;
  assign skew_we     = (state == S_SKEW) && armed && search_done;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state            <= S_OFF;
      ratio_cur        <= 5'd16;
      timer            <= '0;
      sweep            <= 1'b0;
      armed            <= 1'b0;
      band_start       <= 1'b0;
      band_keep        <= 1'b0;
      band_speed       <= 1'b0;
      band_speed_all   <= 1'b0;
      band_recentre    <= 1'b0;
      recentre_start   <= 1'b0;
      retrim           <= 1'b0;
      search_start     <= 1'b0;
      hop              <= 1'b0;
      track_start      <= 1'b0;
      drift_load       <= 1'b0;
      drift_load_saved <= 1'b0;
      sweep_done       <= 1'b0;
    end else begin
      band_start   <= 1'b0;
      search_start <= 1'b0;
      hop          <= 1'b0;
      track_start  <= 1'b0;
      drift_load   <= 1'b0;
      sweep_done   <= 1'b0;
      recentre_start <= 1'b0;
      if (ratio_moves) ratio_cur <= ratio_reg;

      if (!en) begin
        state  <= S_OFF;
        sweep  <= 1'b0;
        retrim <= 1'b0;
      end else case (state)
        // START-UP
        S_OFF: begin
          state            <= S_BIAS;
          timer            <= TW'(BIAS_CYCLES - 1);
          drift_load       <= 1'b1;
          drift_load_saved <= warm;
          sweep            <= !warm;
          if (!warm) ratio_cur <= 5'd8;
        end
        S_BIAS:
          if (timer != '0) timer <= timer - 1'b1;
          else if (sweep) begin
            state          <= S_BAND;
            band_start     <= 1'b1;
            band_keep      <= 1'b0;
            band_speed     <= 1'b1;
            band_speed_all <= 1'b1;
            band_recentre  <= 1'b0;
          end else if ((ratio_reg == ratio_cur || retrim) && fresh[cur_idx]) begin
            armed <= 1'b0;
            // a re-centring, or a drift moved past the trigger by a loss of lock's search
            if (retrim || recentre_due || !trim_found[cur_idx]) state <= S_TRIM;
            else if (dual_mode && !skew_found) state <= S_SKEW;
            else begin
              state <= S_INJECT;
              timer <= TW'(INJECT_CYCLES - 1);
            end
          end
        // SEARCHES
        S_BAND:
          if (band_done && !band_start) begin
            armed <= 1'b0;
            if (band_fail) begin
              state <= S_HALT;
              sweep <= 1'b0;
            end else if (band_keep) begin
              state <= S_BIAS;                   // the search loaded the drift
              timer <= '0;
            end else begin
              state            <= S_TRIM;        // a new entry: its trim too
              drift_load       <= 1'b1;
              drift_load_saved <= 1'b0;
            end
          end
        S_TRIM, S_SKEW:
          if (!armed) begin
            if (fresh[cur_idx]) begin
              armed        <= 1'b1;
              search_start <= 1'b1;
            end
          end else if (search_done) begin
            armed  <= 1'b0;
            retrim <= 1'b0;
            if (state == S_SKEW) begin
              state <= S_INJECT;
              timer <= TW'(INJECT_CYCLES - 1);
            end else if (search_not_found) begin
              state <= S_HALT;                   // the entry stays without its trim
              sweep <= 1'b0;
            end else if (sweep && ratio_cur != 5'd16) begin
              ratio_cur  <= ratio_cur + 1'b1;
              state      <= S_BAND;
              band_start <= 1'b1;
              band_keep  <= 1'b0;
              band_speed <= 1'b0;
              band_recentre <= 1'b0;
            end else begin
              if (sweep) sweep_done <= 1'b1;
              sweep <= 1'b0;
              state <= S_BIAS;
              timer <= '0;
            end
          end
        // INJECTION
        S_INJECT:
          if (timer != '0) timer <= timer - 1'b1;
          else begin
            state       <= S_TRACK;
            track_start <= 1'b1;
          end
        S_TRACK:
          if (loss) begin
            // a kept entry keeps its width; a new one gets its own from a new speed count
            state          <= S_BAND;
            band_start     <= 1'b1;
            band_keep      <= warm;
            band_speed     <= !warm;
            band_speed_all <= 1'b0;
            band_recentre  <= 1'b0;
          end else if (ratio_moves) begin
            if (trim_found[target_idx]) hop <= 1'b1;
            else begin
              state <= S_TRIM;
              armed <= 1'b0;
            end
          end else if (recentre_due && div_edge && !blank && !hop && ratio_reg == ratio_cur) begin
            // RE-CENTRING: oe low and injection off at a division boundary, the ring counted
            // at the codes in use and D corrected (the entry's base codes kept), then the
            // entry's trim searched with tracking held, and TRACK again
            state          <= S_BAND;
            band_start     <= 1'b1;
            band_keep      <= 1'b1;
            band_speed     <= 1'b0;
            band_speed_all <= 1'b0;
            band_recentre  <= 1'b1;
            recentre_start <= 1'b1;
            retrim         <= 1'b1;
          end
        default: ;                               // HALT until EN is cleared
      endcase
    end
endmodule
