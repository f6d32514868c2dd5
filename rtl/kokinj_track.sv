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
  input  logic [8:0]       gain_changed,
  output logic [31:0]      drift,
  output logic [8:0]       fresh,
  output logic [6:0]       code_bank,
  output logic [9:0]       code_fine,
  output logic [1:0]       carry,           // bank offset in use: 01 = +1, 11 = -1, 00 = 0
  output logic             sat_hi,          // the fine code wanted is above 1023
  output logic             sat_lo           // ... below 0
);
  localparam int          OW      = 18;                   // o: signed, two fraction bits
  localparam logic signed [19:0] UP_ON  = 20'sd3964;      // 4 * 991
  localparam logic signed [19:0] UP_OFF = 20'sd3836;      // 4 * 959
  localparam logic signed [19:0] DN_ON  = 20'sd128;       // 4 * 32
  localparam logic signed [19:0] DN_OFF = 20'sd256;       // 4 * 64
  localparam logic signed [31:0] D_MAX  = 32'sh7FFF_FFFF;

  // THE DRIFT ACCUMULATOR
  logic signed [31:0] d;
  logic signed [32:0] d_sum;
  logic signed [31:0] d_step;
  logic               hold;

  logic signed [2:0]  votes;             // early minus late samples this clock
  assign votes  = dual ? (early_r ? 3'sd1 : -3'sd1) + (early_f ? 3'sd1 : -3'sd1)
                       : (early_r ? 3'sd1 : -3'sd1);
  assign d_step = 32'sd1 <<< (4'd15 - kgain);
  assign d_sum  = (votes > 0) ? 33'(d) + 33'(d_step) + ((votes > 1) ? 33'(d_step) : 33'sd0)
                              : 33'(d) - 33'(d_step) - ((votes < -1) ? 33'(d_step) : 33'sd0);
  assign hold   = (votes == 0) || (votes > 0 && sat_hi) || (votes < 0 && sat_lo);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) d <= '0;
    else if (drift_load) d <= drift_value;
    else if (run && !hold) begin
      if (d_sum > 33'(D_MAX))       d <= D_MAX;
      else if (d_sum < -33'(D_MAX)) d <= -D_MAX;
      else                          d <= d_sum[31:0];
    end
  assign drift = d;

  // O_N = D / G_N, ONE ENTRY AT A TIME
  logic                        conv_start, conv_busy, conv_done;
  logic [31:0]                 conv_quo;
  logic [3:0]                  conv_idx, rr_idx, pick;
  logic                        conv_neg, conv_stale, turn_cur;
  logic [8:0][OW-1:0]          o_tab;
  logic [31:0]                 d_mag;

  assign d_mag = d[31] ? 32'(-d) : 32'(d);

  // |D| / (32 g) is |o| with two fraction bits: D 2^-35 / (g 2^-28) LSBs = D / (128 g)
  kokinj_divider #(.NW(32), .DW(21), .STEPS(4)) u_divider (
    .clk(clk), .rst_n(rst_n), .start(conv_start), .num(d_mag),
    .den({tab_gain[pick], 5'b0}), .busy(conv_busy), .done(conv_done), .quo(conv_quo));

  always_comb begin
    if (!fresh[target_idx])   pick = target_idx;
    else if (!fresh[cur_idx]) pick = cur_idx;
    else if (turn_cur)        pick = cur_idx;
    else                      pick = rr_idx;
  end
  // start when idle; restart at once a conversion made old by a new gain or a reloaded D,
  // or one that keeps a waiting hop from its target
  assign conv_start = (!conv_busy && !conv_done) ||
                      (conv_busy && (conv_stale || (!fresh[target_idx] && conv_idx != target_idx)));

  logic [OW-1:0] o_mag, o_new;
  assign o_mag = (conv_quo > 32'((1 << (OW - 1)) - 1)) ? OW'((1 << (OW - 1)) - 1)
                                                       : conv_quo[OW-1:0];
  assign o_new = conv_neg ? -o_mag : o_mag;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fresh      <= '0;
      o_tab      <= '0;
      conv_idx   <= '0;
      conv_neg   <= 1'b0;
      conv_stale <= 1'b0;
      rr_idx     <= '0;
      turn_cur   <= 1'b0;
    end else begin
      if (conv_done) o_tab[conv_idx] <= o_new;
      if (conv_start) begin
        conv_idx   <= pick;
        conv_neg   <= d[31];
        conv_stale <= gain_changed[pick] || drift_load;
        turn_cur   <= !turn_cur;
        if (!turn_cur && fresh[target_idx] && fresh[cur_idx])
          rr_idx <= (rr_idx == 4'd8) ? 4'd0 : rr_idx + 1'b1;
      end else if (gain_changed[conv_idx] || drift_load) conv_stale <= 1'b1;
      // a new gain or a reloaded D makes the entry's o old
      if (drift_load) fresh <= '0;
      else            fresh <= (conv_done && !conv_stale ? fresh | (9'd1 << conv_idx) : fresh)
                               & ~gain_changed;
    end

  // CODES OF THE ENTRY IN USE
  logic signed [19:0] f0, fc, fr;
  logic               up_ok, dn_ok;
  logic [1:0]         c_q, c_new;
  logic               c_valid;
  logic [3:0]         idx_q;
  logic               c_keep;             // c_q belongs to this entry and this D

  assign up_ok = (tab_bank[cur_idx] != 7'd127) && (tab_step_up[cur_idx] != '0);
  assign dn_ok = (tab_bank[cur_idx] != 7'd0)   && (tab_step_dn[cur_idx] != '0);
  assign f0    = 20'(signed'({2'b00, tab_fine[cur_idx], 2'b00})) + 20'(signed'(o_tab[cur_idx]));

  always_comb begin
    // fresh rule, also after a hop or a reload: no memory of the last carry
    if (f0 >= UP_ON && up_ok)      c_new = 2'b01;
    else if (f0 <= DN_ON && dn_ok) c_new = 2'b11;
    else                           c_new = 2'b00;
    if (c_keep) begin
      case (c_q)
        2'b01:   c_new = (f0 <= UP_OFF || !up_ok) ? 2'b00 : 2'b01;
        2'b11:   c_new = (f0 >= DN_OFF || !dn_ok) ? 2'b00 : 2'b11;
        default: ;                                         // from 0: the fresh rule
      endcase
    end
    case (c_new)
      2'b01:   fc = f0 - 20'(signed'({8'b0, tab_step_up[cur_idx]}));
      2'b11:   fc = f0 + 20'(signed'({8'b0, tab_step_dn[cur_idx]}));
      default: fc = f0;
    endcase
    fr = (fc + 20'sd2) >>> 2;                              // nearest fine code
  end

  assign c_keep    = c_valid && (idx_q == cur_idx);
  assign sat_hi    = fr > 20'sd1023;
  assign sat_lo    = fr < 20'sd0;
  assign code_fine = sat_hi ? 10'd1023 : sat_lo ? 10'd0 : fr[9:0];
  assign code_bank = tab_bank[cur_idx] + {{5{c_new[1]}}, c_new};
  assign carry     = c_new;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      c_q     <= 2'b00;
      c_valid <= 1'b0;
      idx_q   <= '0;
    end else begin
      idx_q   <= cur_idx;
      c_q     <= c_new;
      c_valid <= !drift_load && fresh[cur_idx];
    end
endmodule
