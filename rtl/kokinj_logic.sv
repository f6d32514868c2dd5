`timescale 1ps/1ps
// Control logic of the kokinj injection-locked clock multiplier.
module kokinj_logic (
  input  logic        rclk,
  input  logic        rst_n,        // active low; resets the loop and the register file
  input  logic        div_clk,      // the divider's output, about 250 MHz when locked
  input  logic        early_odd_r,  // detector on p1/p3, rising edge: 1 = early at p1
  input  logic        early_odd_f,  // ... falling edge
  input  logic        early_even_r, // detector on p0/p2, rising edge: 1 = early at p0
  input  logic        early_even_f, // ... falling edge
  input  logic        reg_we,
  input  logic [7:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [6:0]  bank,         // switched-capacitor bank; more code = more load = slower
  output logic [9:0]  fine,         // fine load, binary; more code = slower
  output logic [4:0]  ndiv,         // N to the divider, taken at its next division boundary
  output logic        inj_en,       // injection pulses enabled
  output logic        dual,         // falling-edge pulse enabled
  output logic [2:0]  w,            // pulse width of the entry in use, or the host's override
  output logic [7:0]  trim,         // smp trim of the ratio in use
  output logic [7:0]  skew,         // falling-edge delay, 128 the middle
  output logic        oe,           // output enable: locked in TRACK
  output logic        bias_en,      // ring bias on
  output logic        locked,
  output logic [15:0] reg_rdata,
  output logic        reg_err
);
  localparam int         CW       = 20;
  localparam logic [2:0] S_OFF    = 3'd0, S_BAND = 3'd2, S_INJECT = 3'd3, S_TRACK = 3'd4,
                         S_TRIM   = 3'd5, S_SKEW = 3'd6, S_HALT = 3'd7;

  logic rst_n_r;
  kokinj_reset_sync u_reset_sync (.clk(rclk), .rst_n(rst_n), .rst_n_sync(rst_n_r));

  // DIV_CLK EDGE COUNT
  logic [CW-1:0] count_gray, count;
  kokinj_divcount  #(.CW(CW)) u_divcount  (.div_clk(div_clk), .rst_n(rst_n), .count_gray(count_gray));
  kokinj_gray_sync #(.CW(CW)) u_gray_sync (.clk(rclk), .rst_n(rst_n_r), .gray_in(count_gray),
                                           .count_bin(count));

  // DETECTOR SIGNS
  logic [3:0] early_meta, early_s;          // {even_f, even_r, odd_f, odd_r}
  always_ff @(posedge rclk or negedge rst_n_r)
    if (!rst_n_r) {early_s, early_meta} <= '0;
    else          {early_s, early_meta} <= {early_meta, early_even_f, early_even_r,
                                                        early_odd_f, early_odd_r};

  // TAP: one of four stable nulls, T/8 apart
  // tap 0 p3 (NOT odd), 1 p2 (NOT even), 2 p1 (odd), 3 p0 (even); the output register's tap
  // reaches the decision two clocks later, as the trim beside it does
  logic [1:0] tap, tap_meta, tap_dec;
  logic [1:0] decision;                     // {falling, rising}, 1 = ring early
  always_ff @(posedge rclk or negedge rst_n_r)
    if (!rst_n_r) {tap_dec, tap_meta} <= {2'd2, 2'd2};
    else          {tap_dec, tap_meta} <= {tap_meta, tap};
  assign decision[0] = (tap_dec[0] ? early_s[2] : early_s[0]) ^ ~tap_dec[1];
  assign decision[1] = (tap_dec[0] ? early_s[3] : early_s[1]) ^ ~tap_dec[1];

  // SETTINGS AND TABLE
  logic        en, warm, dual_reg, skew_found;
  logic [4:0]  ratio_reg, ratio_cur;
  logic [2:0]  width_reg;
  logic        width_override;
  logic [7:0][15:0] width_limit;
  logic [3:0]  kgain;
  logic [15:0] recentre;
  logic [11:0] window;
  logic [15:0] band_window;
  logic [31:0] drift0, drift;
  logic [7:0]  skew_reg;
  logic [8:0][6:0]  tab_bank;
  logic [8:0][9:0]  tab_fine;
  logic [8:0][15:0] tab_gain;
  logic [8:0][7:0]  tab_trim;
  logic [8:0][1:0]  tab_tap;
  logic [8:0][2:0]  tab_width;
  logic [8:0][11:0] tab_step_up, tab_step_dn;
  logic [8:0]  trim_found, entry_changed, fresh;

  // LOOP
  logic [2:0]  state;
  logic        band_start, band_keep, band_speed, band_speed_all, band_recentre;
  logic        recentre_due, recentre_start, div_edge;
  logic        search_start, trim_we, trim_fail, skew_we, hop;
  logic        track_start;
  logic        drift_load, drift_load_saved, sweep_done, hop_pending;
  logic        band_done, band_fail, band_we, band_drift_we, drift_clipped;
  logic [3:0]  band_idx, cur_idx, target_idx;
  logic [6:0]  band_bank, wb_bank, code_bank;
  logic [9:0]  band_fine, wb_fine, code_fine;
  logic [15:0] wb_gain;
  logic [11:0] wb_step_up, wb_step_dn;
  logic [31:0] band_drift;
  logic        speed_on, width_we, width_over;
  logic [15:0] speed_count;
  logic [3:0]  width_idx;
  logic [2:0]  width_code;
  logic signed [7:0] carry;
  logic        sat_hi, sat_lo;
  logic        locked_int, loss, blank, skew_up, skew_dn;
  logic [15:0] last_count, last_early, last_early_f, misses, losses;
  logic        search_busy, search_done, search_not_found;
  logic [7:0]  search_code, search_result;
  logic [1:0]  search_tap;

  assign cur_idx    = 4'(ratio_cur - 5'd8);
  assign target_idx = 4'(ratio_reg - 5'd8);

  kokinj_seq u_seq (
    .clk(rclk), .rst_n(rst_n_r), .en(en), .warm(warm), .dual_mode(dual_reg),
    .ratio_reg(ratio_reg), .fresh(fresh), .trim_found(trim_found), .skew_found(skew_found),
    .band_done(band_done), .band_fail(band_fail), .search_done(search_done),
    .search_not_found(search_not_found), .loss(loss), .recentre_due(recentre_due),
    .div_edge(div_edge), .blank(blank), .state(state), .ratio_cur(ratio_cur),
    .band_start(band_start), .band_keep(band_keep), .band_speed(band_speed),
    .band_speed_all(band_speed_all), .band_recentre(band_recentre),
    .recentre_start(recentre_start), .search_start(search_start),
    .trim_we(trim_we), .trim_fail(trim_fail), .skew_we(skew_we), .hop(hop),
    .track_start(track_start), .drift_load(drift_load), .drift_load_saved(drift_load_saved),
    .sweep_done(sweep_done), .hop_pending(hop_pending));

  kokinj_band #(.CW(CW)) u_band (
    .clk(rclk), .rst_n(rst_n_r), .start(band_start), .run(en && state == S_BAND),
    .keep(band_keep), .speed(band_speed), .speed_all(band_speed_all),
    .recentre(band_recentre), .drift_now(drift), .start_idx(cur_idx),
    .window(window), .band_window(band_window), .count(count),
    .base_bank(tab_bank[cur_idx]), .base_fine(tab_fine[cur_idx]),
    .base_gain(tab_gain[cur_idx]), .base_step_up(tab_step_up[cur_idx]),
    .base_step_dn(tab_step_dn[cur_idx]), .width_limit(width_limit), .done(band_done),
    .fail(band_fail),
    .idx(band_idx), .bank(band_bank), .fine(band_fine), .wb_we(band_we), .wb_bank(wb_bank),
    .wb_fine(wb_fine), .wb_gain(wb_gain), .wb_step_up(wb_step_up), .wb_step_dn(wb_step_dn),
    .drift_we(band_drift_we), .drift_value(band_drift), .drift_clipped(drift_clipped),
    .speed_on(speed_on), .speed_count(speed_count), .width_we(width_we), .width_idx(width_idx),
    .width_code(width_code), .width_over(width_over));

  kokinj_null_search u_search (
    .clk(rclk), .rst_n(rst_n_r), .start(search_start),
    .run(en && (state == S_TRIM || state == S_SKEW)), .skew_mode(state == S_SKEW),
    .window(window), .tap_start(tab_tap[cur_idx]), .early_r(decision[0]),
    .early_f(decision[1]), .code(search_code), .tap(search_tap), .busy(search_busy),
    .done(search_done), .not_found(search_not_found), .result(search_result));

  kokinj_track u_track (
    .clk(rclk), .rst_n(rst_n_r), .run(state == S_TRACK && !blank), .early_r(decision[0]),
    .early_f(decision[1]), .dual(dual_reg), .kgain(kgain),
    .drift_load(drift_load || band_drift_we),
    .drift_value(band_drift_we ? band_drift : drift_load_saved ? drift0 : 32'd0),
    .cur_idx(cur_idx), .target_idx(target_idx), .tab_bank(tab_bank), .tab_fine(tab_fine),
    .tab_gain(tab_gain), .tab_step_up(tab_step_up), .tab_step_dn(tab_step_dn),
    .entry_changed(entry_changed), .drift(drift), .fresh(fresh), .code_bank(code_bank),
    .code_fine(code_fine), .carry(carry), .sat_hi(sat_hi), .sat_lo(sat_lo));

  kokinj_recentre #(.CW(CW)) u_recentre (
    .clk(rclk), .rst_n(rst_n_r), .drift(drift), .trigger(recentre), .cur_idx(cur_idx),
    .trim_we(trim_we), .drift_load(drift_load),
    .drift_load_hi(drift_load_saved ? drift0[31:16] : 16'd0), .count(count),
    .due(recentre_due), .div_edge(div_edge));

  kokinj_lock #(.CW(CW)) u_lock (
    .clk(rclk), .rst_n(rst_n_r), .run(state == S_TRACK), .restart(track_start), .hop(hop),
    .count(count), .early_r(decision[0]), .early_f(decision[1]), .dual(dual_reg),
    .window(window), .sat_hi(sat_hi), .sat_lo(sat_lo), .locked(locked_int), .loss(loss),
    .blank(blank), .skew_up(skew_up), .skew_dn(skew_dn), .last_count(last_count),
    .last_early(last_early), .last_early_f(last_early_f), .misses(misses), .losses(losses));

  logic [15:0] status;
  assign status = {en, warm, ratio_cur, dual, carry != 8'sd0, sat_hi | sat_lo, hop_pending,
                   oe, locked, state};

  kokinj_regs u_regs (
    .clk(rclk), .rst_n(rst_n_r), .we(reg_we), .addr(reg_addr), .wdata(reg_wdata),
    .rdata(reg_rdata), .err(reg_err), .state(state), .cur_idx(cur_idx), .status(status),
    .drift(drift), .last_count(last_count), .last_early(last_early),
    .last_early_f(last_early_f), .out_bank_word({3'b0, ndiv, 1'b0, bank}), .out_fine(fine),
    .misses(misses), .losses(losses), .band_we(band_we), .band_idx(band_idx),
    .band_bank(wb_bank), .band_fine(wb_fine), .band_gain(wb_gain),
    .band_step_up(wb_step_up), .band_step_dn(wb_step_dn), .band_fail(band_fail),
    .width_we(width_we), .width_idx(width_idx), .width_value(width_code),
    .width_over(width_over), .speed_count(speed_count),
    .drift_clipped(drift_clipped), .trim_fail(trim_fail), .sweep_done(sweep_done),
    .trim_we(trim_we), .trim_value(search_result), .tap_value(search_tap),
    .skew_we(skew_we), .skew_value(search_result),
    .skew_up(skew_up), .skew_dn(skew_dn), .recentre_start(recentre_start), .en(en),
    .warm(warm), .ratio(ratio_reg),
    .width(width_reg), .width_override(width_override), .width_limit(width_limit),
    .kgain(kgain), .recentre(recentre), .window(window), .band_window(band_window),
    .drift0(drift0), .dual(dual_reg), .skew(skew_reg), .skew_found(skew_found),
    .tab_bank(tab_bank), .tab_fine(tab_fine), .tab_gain(tab_gain), .tab_trim(tab_trim),
    .tab_tap(tab_tap), .tab_width(tab_width), .trim_found(trim_found),
    .tab_step_up(tab_step_up), .tab_step_dn(tab_step_dn),
    .entry_changed(entry_changed));

  // OUTPUT REGISTER
  logic injecting;
  assign injecting = (state == S_INJECT) || (state == S_TRACK) || (state == S_TRIM) ||
                     (state == S_SKEW);

  always_ff @(posedge rclk or negedge rst_n_r)
    if (!rst_n_r) begin
      bank    <= 7'd64;
      fine    <= 10'd512;
      ndiv    <= 5'd16;
      inj_en  <= 1'b0;
      dual    <= 1'b0;
      w       <= 3'd0;
      trim    <= 8'd128;
      tap     <= 2'd2;
      skew    <= 8'd128;
      oe      <= 1'b0;
      bias_en <= 1'b0;
      locked  <= 1'b0;
    end else begin
      // the band search works on the ratio in use, as every other state does; a re-centring
      // counts at the codes in use
      bank <= (state == S_BAND && !band_recentre) ? band_bank : code_bank;
      fine <= (state == S_BAND && !band_recentre) ? band_fine : code_fine;
      // the speed count divides by 16 whatever the ratio under search
      ndiv <= (state == S_BAND && speed_on) ? 5'd16 : ratio_cur;
      // the tap leaves with the trim: a hop or a new trial switches both at one edge
      trim    <= (state == S_TRIM && search_busy) ? search_code : tab_trim[cur_idx];
      tap     <= (state == S_TRIM && search_busy) ? search_tap : tab_tap[cur_idx];
      skew    <= (state == S_SKEW && search_busy) ? search_code : skew_reg;
      inj_en  <= injecting;
      dual    <= dual_reg && (state == S_INJECT || state == S_TRACK);
      w       <= width_override ? width_reg : tab_width[cur_idx];
      oe      <= locked_int && (state == S_TRACK) && !loss;
      bias_en <= (state != S_OFF) && (state != S_HALT);
      locked  <= locked_int && !loss;
    end
endmodule
