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
  localparam logic signed [31:0] D_MAX  = 32'sh7FFF_FFFF;  // LSB 2^-34: +-12.5 %

  // DRIFT ACCUMULATOR
  logic signed [31:0] d;
  logic signed [33:0] d_sum;
  logic signed [2:0]  votes;              // early minus late decisions this clock
  logic signed [31:0] d_step;
  logic               hold;

  assign votes  = dual ? (early_r ? 3'sd1 : -3'sd1) + (early_f ? 3'sd1 : -3'sd1)
                       : (early_r ? 3'sd1 : -3'sd1);
  assign d_step = 32'sd1 <<< (4'd14 - kgain);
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

  // CONVERSION, ONE ENTRY AT A TIME
  // o_n = D / g_n in quarter LSBs: D 2^-34 / (G 2^-28) LSBs = D / (16 G) quarter LSBs.
  // c_n, the fresh carry: the fewest bank codes that bring 4F + o inside 32 .. 991.
  localparam logic [1:0] CV_IDLE = 2'd0, CV_O = 2'd1, CV_C = 2'd2;
  logic [1:0]          cv_state;
  logic                div_start, div_done;
  /* verilator lint_off UNUSEDSIGNAL */
  logic                div_busy;         // a conversion waits for div_done instead
  /* verilator lint_on UNUSEDSIGNAL */
  logic [31:0]         div_num, div_quo;
  logic [20:0]         div_den;
  logic [3:0]          conv_idx, rr_idx, pick;
  logic                conv_neg, conv_stale, turn_cur, c_down;
  logic [8:0][OW-1:0]  o_tab;
  logic [8:0][7:0]     c_tab;
  logic [OW-1:0]       o_hold;
  logic [31:0]         d_mag;

  kokinj_divider #(.NW(32), .DW(21), .STEPS(8)) u_divider (
    .clk(clk), .rst_n(rst_n), .start(div_start), .num(div_num), .den(div_den),
    .busy(div_busy), .done(div_done), .quo(div_quo));

  assign d_mag = d[31] ? 32'(-d) : 32'(d);

  always_comb begin
    if (!fresh[target_idx])   pick = target_idx;
    else if (!fresh[cur_idx]) pick = cur_idx;
    else if (turn_cur)        pick = cur_idx;
    else                      pick = rr_idx;
  end

  logic [OW-1:0]      o_mag, o_new;
  logic signed [23:0] f0_new;
  logic [6:0]         cv_bank;
  logic [11:0]        cv_up, cv_dn;
  logic [7:0]         c_room, c_mag;
  assign o_mag   = (div_quo > 32'((1 << (OW - 1)) - 1)) ? OW'((1 << (OW - 1)) - 1)
                                                      : div_quo[OW-1:0];
  assign o_new   = conv_neg ? -o_mag : o_mag;
  assign cv_bank = tab_bank[conv_idx];
  assign cv_up   = tab_step_up[conv_idx];
  assign cv_dn   = tab_step_dn[conv_idx];
  assign f0_new  = $signed({12'b0, tab_fine[conv_idx], 2'b00}) + 24'($signed(o_new));
  assign c_room  = c_down ? {1'b0, cv_bank} : 8'd127 - {1'b0, cv_bank};
  assign c_mag   = (div_quo > 32'(c_room)) ? c_room : div_quo[7:0];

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
      div_start  <= 1'b0;
      div_num    <= '0;
      div_den    <= '0;
    end else begin
      div_start <= 1'b0;
      if (drift_load) fresh <= '0;
      else            fresh <= fresh & ~entry_changed;
      if (entry_changed[conv_idx] || drift_load) conv_stale <= 1'b1;

      case (cv_state)
        CV_IDLE: begin
          cv_state   <= CV_O;
          conv_idx   <= pick;
          conv_neg   <= d[31];
          conv_stale <= entry_changed[pick] || drift_load;
          turn_cur   <= !turn_cur;
          if (!turn_cur && fresh[target_idx] && fresh[cur_idx])
            rr_idx <= (rr_idx == 4'd8) ? 4'd0 : rr_idx + 1'b1;
          div_start  <= 1'b1;
          div_num    <= d_mag;
          div_den    <= {1'b0, tab_gain[pick], 4'b0};
        end
        CV_O:
          if (abort && !div_start) cv_state <= CV_IDLE;
          else if (div_done && !div_start) begin   // a done before the restart is old
            o_hold <= o_new;
            if (f0_new >= UP_ON && cv_up != '0 && cv_bank != 7'd127) begin
              cv_state  <= CV_C;
              c_down    <= 1'b0;
              div_start <= 1'b1;
              div_num   <= 32'(24'(f0_new - UP_ON) + 24'(cv_up));
              div_den   <= 21'(cv_up);
            end else if (f0_new <= DN_ON && cv_dn != '0 && cv_bank != 7'd0) begin
              cv_state  <= CV_C;
              c_down    <= 1'b1;
              div_start <= 1'b1;
              div_num   <= 32'(24'(DN_ON - f0_new) + 24'(cv_dn));
              div_den   <= 21'(cv_dn);
            end else begin
              cv_state        <= CV_IDLE;
              o_tab[conv_idx] <= o_new;
              c_tab[conv_idx] <= '0;
              if (!conv_stale && !drift_load && !entry_changed[conv_idx])
                fresh[conv_idx] <= 1'b1;
            end
          end
        default:
          if (abort && !div_start) cv_state <= CV_IDLE;
          else if (div_done && !div_start) begin   // a done before the restart is old
            cv_state        <= CV_IDLE;
            o_tab[conv_idx] <= o_hold;
            c_tab[conv_idx] <= c_down ? -c_mag : c_mag;
            if (!conv_stale && !drift_load && !entry_changed[conv_idx])
              fresh[conv_idx] <= 1'b1;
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
