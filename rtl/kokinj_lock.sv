`timescale 1ps/1ps
// Lock detection over back-to-back count windows in TRACK, and the skew loop's decision.
module kokinj_lock #(
  parameter int CW           = 20,
  parameter int BLANK_CYCLES = 8         // new codes, the divider's boundary, count latency
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          run,             // state is TRACK
  input  logic          restart,         // pulse: TRACK entered
  input  logic          hop,             // pulse: a hop was applied
  input  logic [CW-1:0] count,
  input  logic          early_r,
  input  logic          early_f,
  input  logic          dual,            // judge early_f too
  input  logic [11:0]   window,
  input  logic          sat_hi,
  input  logic          sat_lo,
  output logic          locked,
  output logic          loss,            // pulse
  output logic          blank,           // windows blanked (tracking holds)
  output logic          skew_up,         // pulse: more early_r than early_f over a window
  output logic          skew_dn,         // pulse: more early_f than early_r
  output logic [15:0]   last_count,      // the last window's count (low 16 bits)
  output logic [15:0]   last_early,      // and its early count, both edges in dual mode
  output logic [15:0]   last_early_f,    // its falling-edge early count
  output logic [15:0]   misses,          // bad-count windows outside pull-in, saturating
  output logic [15:0]   losses           // losses of lock, saturating
);
  logic          in_window, grace, miss_prev;
  logic [3:0]    blank_left;
  logic [11:0]   left, er_cnt, ef_cnt;
  logic [11:0]   w_win;                  // W of the window under way (a WINDOW write waits)
  logic [CW-1:0] start;

  // WINDOW JUDGEMENT
  logic [CW-1:0] cnt, w_cnt;
  logic [12:0]   er_final, ef_final, e_final;
  logic [12:0]   samples;                // W, or 2W with both edges
  logic          last_cycle, count_good, balanced, one_early, one_late, bad_sign;

  assign w_cnt      = CW'(w_win);
  assign last_cycle = run && in_window && (left == '0);
  assign cnt        = count - start;
  assign er_final   = 13'(er_cnt) + 13'(early_r);
  assign ef_final   = 13'(ef_cnt) + 13'(early_f);
  assign e_final    = dual ? er_final + ef_final : er_final;
  assign samples    = dual ? {w_win, 1'b0} : 13'(w_win);
  // a ring at N +- 1/2 counts W +- W/2N, at least 3 away since W >= 96 = 6N
  assign count_good = (cnt + 1'b1 >= w_cnt) && (cnt <= w_cnt + 1'b1);
  assign balanced   = (17'(e_final) * 17'd4 >= 17'(samples)) &&
                      (17'(e_final) * 17'd4 <= 17'(samples) * 17'd3);
  assign one_early  = 17'(e_final) * 17'd16 >= 17'(samples) * 17'd15;
  assign one_late   = 17'(e_final) * 17'd16 <= 17'(samples);
  assign bad_sign   = (one_early && sat_hi) || (one_late && sat_lo);
  assign loss       = last_cycle && !grace && ((!count_good && miss_prev) || bad_sign);
  assign blank      = run && !in_window;

  // WINDOWS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      in_window    <= 1'b0;
      grace        <= 1'b0;
      miss_prev    <= 1'b0;
      blank_left   <= '0;
      left         <= '0;
      er_cnt       <= '0;
      ef_cnt       <= '0;
      w_win        <= 12'd96;
      start        <= '0;
      locked       <= 1'b0;
      skew_up      <= 1'b0;
      skew_dn      <= 1'b0;
      last_count   <= '0;
      last_early   <= '0;
      last_early_f <= '0;
      misses       <= '0;
      losses       <= '0;
    end else begin
      skew_up <= 1'b0;
      skew_dn <= 1'b0;
      if (!run || restart || hop) begin
        in_window  <= 1'b0;
        blank_left <= 4'(BLANK_CYCLES - 1);
        miss_prev  <= 1'b0;
        grace      <= hop;
        if (!run) locked <= 1'b0;
      end else if (!in_window) begin
        if (blank_left != '0) blank_left <= blank_left - 1'b1;
        else begin
          in_window <= 1'b1;
          start     <= count;
          left      <= window - 1'b1;
          w_win     <= window;
          er_cnt    <= '0;
          ef_cnt    <= '0;
        end
      end else if (left != '0) begin
        left   <= left - 1'b1;
        er_cnt <= er_cnt + 12'(early_r);
        ef_cnt <= ef_cnt + 12'(early_f);
      end else begin
        // the window's last edge: judge it, and start the next one here
        start        <= count;
        left         <= window - 1'b1;
        w_win        <= window;
        er_cnt       <= '0;
        ef_cnt       <= '0;
        last_count   <= cnt[15:0];
        last_early   <= 16'(e_final);
        last_early_f <= 16'(ef_final);
        grace        <= 1'b0;
        if (!grace) begin
          miss_prev <= !count_good;
          if (!count_good && misses != 16'hFFFF) misses <= misses + 1'b1;
          // skew: dead band of one count, held through a pull-in window
          skew_up <= dual && (er_final > ef_final + 13'd1);
          skew_dn <= dual && (ef_final > er_final + 13'd1);
        end
        if (loss) begin
          locked <= 1'b0;
          if (losses != 16'hFFFF) losses <= losses + 1'b1;
        end else if (count_good && balanced) locked <= 1'b1;
      end
    end
endmodule
