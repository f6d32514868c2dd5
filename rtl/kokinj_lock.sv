`timescale 1ps/1ps
// kokinj lock detector, in the reference domain. In TRACK, after BLANK_CYCLES of blanking,
// back-to-back windows of W reference cycles. A window runs from one rclk edge (e0) to the
// edge W cycles later (e0 + W); its count is the difference of the synchronised div_clk edge
// count sampled at those two edges, the div_clk rising edges in W reference periods (the
// synchroniser's latency is the same at both ends), exact to +-1 edge where an edge meets a
// sample. Its early count E is the number of early samples at edges e0+1 .. e0+W.
//   count good:  |count - W| <= 1        (W >= 64 >= 4N: a ring at N +- 1/2 counts W +- W/2N,
//                                          at least 2 away)
//   balanced:    W/4 <= E <= 3W/4
//   one-sided:   E >= 15W/16 (early) or E <= W/16 (late)
// Lock: a window with a good count and balanced signs. Loss of lock: a second bad count in a
// row, or one-sided signs with the fine code saturated in the same direction (early with
// sat_hi, late with sat_lo) at the window's end. A hop blanks and restarts the windows; the
// first window after a hop is a pull-in window: it may declare lock but never counts a miss
// or a loss (R5). Leaving TRACK clears lock.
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
  input  logic          early,
  input  logic [11:0]   window,
  input  logic          sat_hi,
  input  logic          sat_lo,
  output logic          locked,
  output logic          loss,            // pulse
  output logic          blank,           // windows blanked (tracking holds)
  output logic [15:0]   last_count,      // the last window's count (low 16 bits)
  output logic [15:0]   last_early,      // and its early count
  output logic [15:0]   misses,          // bad-count windows outside pull-in, saturating
  output logic [15:0]   losses           // losses of lock, saturating
);
  logic          in_window, grace, miss_prev;
  logic [3:0]    blank_left;
  logic [11:0]   left, e_cnt;
  logic [11:0]   w_win;                  // W of the window under way (a WINDOW write waits)
  logic [CW-1:0] start;

  logic [CW-1:0] cnt;
  logic [12:0]   e_final;
  logic          last_cycle, count_good, balanced, one_early, one_late, bad_sign;
  logic [CW-1:0] w_cnt;

  assign w_cnt      = CW'(w_win);
  assign last_cycle = run && in_window && (left == '0);
  assign cnt        = count - start;
  assign e_final    = 13'(e_cnt) + 13'(early);
  assign count_good = (cnt + 1'b1 >= w_cnt) && (cnt <= w_cnt + 1'b1);
  assign balanced   = (17'(e_final) * 17'd4 >= 17'(w_win)) &&
                      (17'(e_final) * 17'd4 <= 17'(w_win) * 17'd3);
  assign one_early  = 17'(e_final) * 17'd16 >= 17'(w_win) * 17'd15;
  assign one_late   = 17'(e_final) * 17'd16 <= 17'(w_win);
  assign bad_sign   = (one_early && sat_hi) || (one_late && sat_lo);
  assign loss       = last_cycle && !grace && ((!count_good && miss_prev) || bad_sign);
  assign blank      = run && !in_window;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      in_window  <= 1'b0;
      grace      <= 1'b0;
      miss_prev  <= 1'b0;
      blank_left <= '0;
      left       <= '0;
      e_cnt      <= '0;
      w_win      <= 12'd64;
      start      <= '0;
      locked     <= 1'b0;
      last_count <= '0;
      last_early <= '0;
      misses     <= '0;
      losses     <= '0;
    end else if (!run || restart || hop) begin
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
        e_cnt     <= '0;
      end
    end else if (left != '0) begin
      left  <= left - 1'b1;
      e_cnt <= e_cnt + 12'(early);
    end else begin
      // the window's last edge: judge it, and start the next one here
      start      <= count;
      left       <= window - 1'b1;
      w_win      <= window;
      e_cnt      <= '0;
      last_count <= cnt[15:0];
      last_early <= 16'(e_final);
      grace      <= 1'b0;
      if (!grace) begin
        miss_prev <= !count_good;
        if (!count_good && misses != 16'hFFFF) misses <= misses + 1'b1;
      end
      if (loss) begin
        locked <= 1'b0;
        if (losses != 16'hFFFF) losses <= losses + 1'b1;
      end else if (count_good && balanced) locked <= 1'b1;
    end
endmodule
