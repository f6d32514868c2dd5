`timescale 1ps/1ps
// Frequency tracking: the drift accumulator and its conversion into each entry's codes.
module kokinj_track (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             run,             // TRACK and not blanked
  input  logic             early_r,         // synchronised detector signs
  input  logic             early_f,
  input  logic             dual,            // count early_f too
  input  logic [3:0]       kgain,           // k, 0 .. 13
  input  logic             drift_load,      // pulse: D <= drift_value
  input  logic [31:0]      drift_value,
  input  logic [3:0]       cur_idx,         // entry in use
  input  logic [3:0]       target_idx,      // entry of the RATIO register (a hop's target)
  input  logic [8:0][6:0]  tab_bank,
  input  logic [8:0][9:0]  tab_fine,
  input  logic [8:0][15:0] tab_gain,        // UQ0.28 fractional frequency per fine LSB, >= 1024
  input  logic [8:0][11:0] tab_step_up,     // UQ10.2 fine LSBs, 0 = no carry that way
  input  logic [8:0][11:0] tab_step_dn,
  input  logic [8:0]       entry_changed,   // this clock's write changes that entry
  output logic [31:0]      drift,
  output logic [8:0]       fresh,           // the entry's conversion is current
  output logic [6:0]       code_bank,
  output logic [9:0]       code_fine,
  output logic signed [7:0] carry,          // bank codes in use beyond the base
  output logic             sat_hi,          // the fine code wanted is above 1023
  output logic             sat_lo           // ... below 0
);
  localparam int OW = 18;                                  // o: signed quarter LSBs
  localparam logic signed [23:0] UP_ON  = 24'sd3964;       // 4 * 991
  localparam logic signed [23:0] UP_OFF = 24'sd3836;       // 4 * 959
  localparam logic signed [23:0] DN_ON  = 24'sd128;        // 4 * 32
  localparam logic signed [23:0] DN_OFF = 24'sd256;        // 4 * 64
  localparam logic signed [31:0] D_MAX  = 32'sh7FFF_FFFF;  // LSB 2^-33: +-25 %

  // DRIFT ACCUMULATOR
  logic signed [31:0] d;
  logic signed [33:0] d_sum;
  logic signed [2:0]  votes;              // early minus late decisions this clock
  logic signed [31:0] d_step;
  logic               hold;

  assign votes  = dual ? (early_r ? 3'sd1 : -3'sd1) + (early_f ? 3'sd1 : -3'sd1)
                       : (early_r ? 3'sd1 : -3'sd1);
  assign d_step = 32'sd1 <<< (4'd13 - kgain);
  assign d_sum  = 34'(d) + 34'(votes) * 34'(d_step);
  assign hold   = (votes == 0) || (votes > 0 && sat_hi) || (votes < 0 && sat_lo);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) d <= '0;
    else if (drift_load) d <= drift_value;
    else if (run && !hold) begin
      if (d_sum > 34'(D_MAX))       d <= D_MAX;
      else if (d_sum < -34'(D_MAX)) d <= -D_MAX;
      else                          d <= d_sum[31:0];
    end
  assign drift = d;

  // RECIPROCALS, ONE ENTRY AT A TIME
  // rg = floor(2^28 / G), ru = floor(2^18 / su), rd = floor(2^18 / sd), one restoring step a
  // clock each, side by side, after an entry is written: first the target, then the entry in use,
  // then the lowest entry waiting. A write to the entry under way, or a target or entry in use
  // waiting behind it, stops it; a fill starts in a clock without a table write.
  logic [8:0]        recip_ok;            // the entry's reciprocals are current
  logic [8:0][18:0]  rg_tab;
  logic [8:0][18:0]  ru_tab, rd_tab;
  logic [3:0]        fill_idx, fill_pick, fill_low;
  logic              fill_busy, fill_start, fill_abort, fill_done, fill_urgent;
  logic [18:0]       rg_quo;              // G >= 1024: at most 2^18
  logic [18:0]       ru_quo, rd_quo;

  kokinj_recip #(.K(28), .DW(16), .QW(19)) u_recip_gain (
    .clk(clk), .rst_n(rst_n), .start(fill_start), .den(tab_gain[fill_pick]),
    .done(fill_done), .quo(rg_quo));
  /* verilator lint_off PINCONNECTEMPTY */
  kokinj_recip #(.K(18), .DW(12), .QW(19)) u_recip_up (
    .clk(clk), .rst_n(rst_n), .start(fill_start), .den(tab_step_up[fill_pick]),
    .done(), .quo(ru_quo));
  kokinj_recip #(.K(18), .DW(12), .QW(19)) u_recip_dn (
    .clk(clk), .rst_n(rst_n), .start(fill_start), .den(tab_step_dn[fill_pick]),
    .done(), .quo(rd_quo));
  /* verilator lint_on PINCONNECTEMPTY */

  always_comb begin
    fill_low = '0;
    for (int n = 8; n >= 0; n--)
      if (!recip_ok[n]) fill_low = 4'(n);
  end
  assign fill_urgent = !recip_ok[target_idx] || !recip_ok[cur_idx];
  assign fill_pick   = !recip_ok[target_idx] ? target_idx :
                       !recip_ok[cur_idx]    ? cur_idx    : fill_low;
  assign fill_abort  = fill_busy && (entry_changed[fill_idx] ||
                                     (fill_urgent && fill_idx != fill_pick));
  assign fill_start  = !fill_busy && recip_ok != '1 && entry_changed == '0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      recip_ok  <= '0;
      rg_tab    <= '0;
      ru_tab    <= '0;
      rd_tab    <= '0;
      fill_idx  <= '0;
      fill_busy <= 1'b0;
    end else begin
      recip_ok <= recip_ok & ~entry_changed;
      if (fill_abort) fill_busy <= 1'b0;
      else if (fill_start) begin
        fill_idx  <= fill_pick;
        fill_busy <= 1'b1;
      end else if (fill_busy && fill_done) begin
        fill_busy          <= 1'b0;
        rg_tab[fill_idx]   <= rg_quo;
        ru_tab[fill_idx]   <= ru_quo;
        rd_tab[fill_idx]   <= rd_quo;
        recip_ok[fill_idx] <= 1'b1;
      end
    end

  // CONVERSION, ONE ENTRY AT A TIME
  // o_n = D / g_n in quarter LSBs: D 2^-33 / (G 2^-28) LSBs = floor(m / G), m = floor(|D| / 8).
  // m <= 2^28, so floor(m rg / 2^28) is the quotient or one below, and the remainder m - q G
  // decides. c_n, the fresh carry: the fewest bank codes that bring 4F + o inside 32 .. 991,
  // floor(n / s) for n = f0 - 4*991 + su (or 4*32 - f0 + sd) below 2^18, by ru or rd alike.
  localparam logic [2:0] CV_IDLE = 3'd0, CV_OE = 3'd1, CV_OQ = 3'd2, CV_F0 = 3'd3,
                         CV_CE = 3'd4, CV_CQ = 3'd5;
  logic [2:0]          cv_state;
  logic [3:0]          conv_idx, rr_idx, pick;
  logic                conv_neg, conv_stale, turn_cur, c_down;
  logic [8:0][OW-1:0]  o_tab;
  logic [8:0][7:0]     c_tab;
  logic [OW-1:0]       o_hold;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [31:0]         d_mag;               // its three LSBs fall below a quarter LSB
  /* verilator lint_on UNUSEDSIGNAL */
  logic [28:0]         m_q;                 // floor(|D| / 8)
  logic [18:0]         rg_q;
  logic [18:0]         qe_q, q_q;           // offset's estimate, then the offset
  logic [17:0]         n_q;                 // carry's numerator
  logic [18:0]         rs_q;                // its step's reciprocal
  logic [11:0]         s_q;                 // and its step
  logic [7:0]          ce_q;                // carry's estimate, saturated

  assign d_mag = d[31] ? 32'(-d) : 32'(d);

  always_comb begin
    if (!fresh[target_idx])   pick = target_idx;
    else if (!fresh[cur_idx]) pick = cur_idx;
    else if (turn_cur)        pick = cur_idx;
    else                      pick = rr_idx;
  end

  // offset: estimate, remainder, correction
  /* verilator lint_off UNUSEDSIGNAL */
  logic [46:0] o_prod;                                  // quotient bits 46:28
  /* verilator lint_on UNUSEDSIGNAL */
  logic [17:0] qg, o_rem;
  logic [18:0] q_new;
  logic [15:0] cv_gain;
  assign cv_gain = tab_gain[conv_idx];
  assign o_prod  = m_q * rg_q;
  assign qg      = 18'(qe_q * cv_gain);                 // modulo 2^18
  assign o_rem   = m_q[17:0] - qg;                      // 0 .. 2G - 1
  assign q_new   = qe_q + 19'(o_rem >= {2'b0, cv_gain});

  // fine code and the carry's need
  logic [OW-1:0]      o_mag, o_new;
  logic signed [23:0] f0_new;
  logic [6:0]         cv_bank;
  logic [11:0]        cv_up, cv_dn;
  assign o_mag   = (q_q > 19'((1 << (OW - 1)) - 1)) ? OW'((1 << (OW - 1)) - 1) : OW'(q_q);
  assign o_new   = conv_neg ? -o_mag : o_mag;
  assign cv_bank = tab_bank[conv_idx];
  assign cv_up   = tab_step_up[conv_idx];
  assign cv_dn   = tab_step_dn[conv_idx];
  assign f0_new  = $signed({12'b0, tab_fine[conv_idx], 2'b00}) + 24'($signed(o_new));

  // carry: estimate, remainder, correction, the bank's room
  /* verilator lint_off UNUSEDSIGNAL */
  logic [36:0] c_prod;                                  // quotient bits 36:18
  /* verilator lint_on UNUSEDSIGNAL */
  logic [13:0] cs, c_rem;
  logic [8:0]  c_new;
  logic [7:0]  c_room, c_mag;
  assign c_prod = n_q * rs_q;
  assign cs     = ce_q * s_q;                           // modulo 2^14
  assign c_rem  = n_q[13:0] - cs;                       // 0 .. 2s - 1 below saturation
  assign c_new  = {1'b0, ce_q} + 9'(c_rem >= {2'b0, s_q});
  assign c_room = c_down ? {1'b0, cv_bank} : 8'd127 - {1'b0, cv_bank};
  assign c_mag  = (c_new > {1'b0, c_room}) ? c_room : c_new[7:0];

  logic abort;
  assign abort = conv_stale || (!fresh[target_idx] && conv_idx != target_idx);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cv_state   <= CV_IDLE;
      fresh      <= '0;
      o_tab      <= '0;
      c_tab      <= '0;
      o_hold     <= '0;
      conv_idx   <= '0;
      conv_neg   <= 1'b0;
      conv_stale <= 1'b0;
      c_down     <= 1'b0;
      rr_idx     <= '0;
      turn_cur   <= 1'b0;
      m_q        <= '0;
      rg_q       <= '0;
      qe_q       <= '0;
      q_q        <= '0;
      n_q        <= '0;
      rs_q       <= '0;
      s_q        <= '0;
      ce_q       <= '0;
    end else begin
      if (drift_load) fresh <= '0;
      else            fresh <= fresh & ~entry_changed;
      if (entry_changed[conv_idx] || drift_load) conv_stale <= 1'b1;

      if (cv_state != CV_IDLE && abort) cv_state <= CV_IDLE;
      else case (cv_state)
        CV_IDLE:
          if (recip_ok[pick]) begin
            cv_state   <= CV_OE;
            conv_idx   <= pick;
            conv_neg   <= d[31];
            conv_stale <= entry_changed[pick] || drift_load;
            turn_cur   <= !turn_cur;
            if (!turn_cur && fresh[target_idx] && fresh[cur_idx])
              rr_idx <= (rr_idx == 4'd8) ? 4'd0 : rr_idx + 1'b1;
            m_q  <= d_mag[31:3];
            rg_q <= rg_tab[pick];
          end else if (fresh[target_idx] && fresh[cur_idx]) begin
            // an entry in turn whose reciprocals are still being filled: the next one
            turn_cur <= !turn_cur;
            if (!turn_cur) rr_idx <= (rr_idx == 4'd8) ? 4'd0 : rr_idx + 1'b1;
          end
        CV_OE: begin
          qe_q     <= o_prod[46:28];
          cv_state <= CV_OQ;
        end
        CV_OQ: begin
          q_q      <= q_new;
          cv_state <= CV_F0;
        end
        CV_F0: begin
          o_hold <= o_new;
          if (f0_new >= UP_ON && cv_up != '0 && cv_bank != 7'd127) begin
            cv_state <= CV_CE;
            c_down   <= 1'b0;
            n_q      <= 18'(f0_new - UP_ON + 24'(cv_up));
            rs_q     <= ru_tab[conv_idx];
            s_q      <= cv_up;
          end else if (f0_new <= DN_ON && cv_dn != '0 && cv_bank != 7'd0) begin
            cv_state <= CV_CE;
            c_down   <= 1'b1;
            n_q      <= 18'(DN_ON - f0_new + 24'(cv_dn));
            rs_q     <= rd_tab[conv_idx];
            s_q      <= cv_dn;
          end else begin
            cv_state        <= CV_IDLE;
            o_tab[conv_idx] <= o_new;
            c_tab[conv_idx] <= '0;
            if (!drift_load && !entry_changed[conv_idx]) fresh[conv_idx] <= 1'b1;
          end
        end
        CV_CE: begin
          ce_q     <= (c_prod[36:18] > 19'd255) ? 8'd255 : c_prod[25:18];
          cv_state <= CV_CQ;
        end
        default: begin
          cv_state        <= CV_IDLE;
          o_tab[conv_idx] <= o_hold;
          c_tab[conv_idx] <= c_down ? -c_mag : c_mag;
          if (!drift_load && !entry_changed[conv_idx]) fresh[conv_idx] <= 1'b1;
        end
      endcase
    end

  // CODES OF THE ENTRY IN USE
  // Once valid, the carry walks one code a clock: back when the fine code it gives back sits
  // well inside the range, on when the fine code leaves 32 .. 991.
  logic signed [23:0] f0, rem, rem_back;
  logic signed [7:0]  c_q, c_use;
  logic               c_valid;
  logic [3:0]         idx_q;              // entry whose carry c_q holds
  logic [6:0]         b_base;
  logic [11:0]        s_up, s_dn;
  logic               can_up, can_dn, back;

  assign b_base   = tab_bank[cur_idx];
  assign s_up     = tab_step_up[cur_idx];
  assign s_dn     = tab_step_dn[cur_idx];
  assign f0       = $signed({12'b0, tab_fine[cur_idx], 2'b00}) + 24'($signed(o_tab[cur_idx]));
  assign c_use    = (c_valid && idx_q == cur_idx) ? c_q : $signed(c_tab[cur_idx]);
  logic signed [20:0] c_load;             // the carry's bank codes in quarter LSBs
  assign c_load   = c_use * $signed({1'b0, (c_use > 0) ? s_up : s_dn});
  assign rem      = f0 - 24'(c_load);
  assign rem_back = (c_use > 0) ? rem + $signed({12'b0, s_up}) : rem - $signed({12'b0, s_dn});
  assign back     = (c_use > 0 && rem_back <= UP_OFF) || (c_use < 0 && rem_back >= DN_OFF);
  logic signed [8:0] b_now;
  assign b_now    = $signed({2'b0, b_base}) + 9'(c_use);
  assign can_up   = (b_now < 9'sd127) && s_up != '0;
  assign can_dn   = (b_now > 9'sd0) && s_dn != '0;

  logic signed [23:0] fr;
  assign fr        = (rem + 24'sd2) >>> 2;                  // nearest fine code
  assign sat_hi    = fr > 24'sd1023;
  assign sat_lo    = fr < 24'sd0;
  assign code_fine = sat_hi ? 10'd1023 : sat_lo ? 10'd0 : fr[9:0];
  assign code_bank = b_now[6:0];
  assign carry     = c_use;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      c_q     <= '0;
      c_valid <= 1'b0;
      idx_q   <= '0;
    end else begin
      idx_q <= cur_idx;
      if (drift_load || idx_q != cur_idx || entry_changed[cur_idx] || !fresh[cur_idx]) begin
        c_valid <= 1'b0;
      end else begin
        c_valid <= 1'b1;
        if (back)                           c_q <= (c_use > 0) ? c_use - 1'b1 : c_use + 1'b1;
        else if (rem >= UP_ON && can_up)    c_q <= c_use + 1'b1;
        else if (rem <= DN_ON && can_dn)    c_q <= c_use - 1'b1;
        else                                c_q <= c_use;
      end
    end
endmodule
