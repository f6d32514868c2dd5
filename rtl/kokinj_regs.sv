`timescale 1ps/1ps
// Register file and write port of the kokinj logic, with the rules that refuse a write.
module kokinj_regs (
  input  logic             clk,
  input  logic             rst_n,          // resets every register to its documented value
  // PORT
  input  logic             we,
  input  logic [7:0]       addr,
  input  logic [15:0]      wdata,
  output logic [15:0]      rdata,          // word at the address of the previous clock
  output logic             err,            // OR of the sticky error flags
  // LOOP STATE
  input  logic [2:0]       state,
  input  logic [3:0]       cur_idx,        // entry in use (ratio - 8)
  input  logic [15:0]      status,
  input  logic [31:0]      drift,
  input  logic [15:0]      last_count,
  input  logic [15:0]      last_early,
  input  logic [15:0]      last_early_f,
  input  logic [15:0]      out_bank_word,  // {3'b0, ndiv[4:0], 1'b0, bank[6:0]}
  input  logic [9:0]       out_fine,
  input  logic [15:0]      misses,
  input  logic [15:0]      losses,
  // SEARCH WRITE-BACK
  input  logic             band_we,
  input  logic [3:0]       band_idx,
  input  logic [6:0]       band_bank,
  input  logic [9:0]       band_fine,
  input  logic [15:0]      band_gain,
  input  logic [11:0]      band_step_up,
  input  logic [11:0]      band_step_dn,
  input  logic             band_fail,      // pulse: the ring cannot reach the ratio
  input  logic             width_we,       // pulse: the band search's width for entry width_idx
  input  logic [3:0]       width_idx,
  input  logic [2:0]       width_value,
  input  logic             width_over,     // with width_we: even code 0 is past the limit
  input  logic [15:0]      speed_count,
  input  logic             drift_clipped,  // pulse: a re-search found more than the drift word holds
  input  logic             trim_fail,      // pulse: the trim search found no tap's null in range
  input  logic             sweep_done,     // pulse: a cold start has filled the table: set WARM
  input  logic             trim_we,
  input  logic [7:0]       trim_value,     // for the entry in use
  input  logic [1:0]       tap_value,      // with trim_value
  input  logic             skew_we,
  input  logic [7:0]       skew_value,
  input  logic             skew_up,        // skew loop steps
  input  logic             skew_dn,
  input  logic             recentre_start, // pulse: a re-centring began
  // SETTINGS
  output logic             en,
  output logic             warm,
  output logic [4:0]       ratio,
  output logic [2:0]       width,          // the host's width code ...
  output logic             width_override, // ... in place of every entry's own
  output logic [7:0][15:0] width_limit,
  output logic [3:0]       kgain,
  output logic [15:0]      recentre,       // re-centring trigger, LSB 2^-17 of frequency; 0: off
  output logic [11:0]      window,
  output logic [15:0]      band_window,
  output logic [31:0]      drift0,
  output logic             dual,
  output logic [7:0]       skew,
  output logic             skew_found,     // SKEW searched or written since reset
  output logic [8:0][6:0]  tab_bank,
  output logic [8:0][9:0]  tab_fine,
  output logic [8:0][15:0] tab_gain,
  output logic [8:0][7:0]  tab_trim,
  output logic [8:0][1:0]  tab_tap,        // detector crossing: 0 p3, 1 p2, 2 p1, 3 p0
  output logic [8:0][2:0]  tab_width,      // pulse width code, chosen by the band search
  output logic [8:0]       trim_found,     // the entry's trim is present
  output logic [8:0][11:0] tab_step_up,
  output logic [8:0][11:0] tab_step_dn,
  output logic [8:0]       entry_changed   // this clock's write changes that entry
);
  // STATES (kokinj_seq)
  localparam logic [2:0] S_OFF = 3'd0, S_BAND = 3'd2, S_INJECT = 3'd3, S_TRACK = 3'd4,
                         S_TRIM = 3'd5, S_SKEW = 3'd6, S_HALT = 3'd7;

  // ADDRESSES
  localparam logic [7:0] A_CTRL = 8'h00, A_RATIO = 8'h01, A_WIDTH = 8'h02, A_KGAIN = 8'h03,
                         A_WINDOW = 8'h04, A_BWIN = 8'h05, A_DRIFT0_LO = 8'h06,
                         A_DRIFT0_HI = 8'h07, A_STATUS = 8'h08, A_ERR = 8'h09,
                         A_DRIFT_LO = 8'h0A, A_DRIFT_HI = 8'h0B, A_COUNT = 8'h0C,
                         A_EARLY = 8'h0D, A_OUT_BANK = 8'h0E, A_OUT_FINE = 8'h0F,
                         A_MISSES = 8'h10, A_LOSSES = 8'h11, A_DUAL = 8'h12, A_SKEW = 8'h13,
                         A_EARLY_F = 8'h14, A_SPEED = 8'h15, A_RECENTRE = 8'h16,
                         A_RECENTRES = 8'h17;
  // table: address = 8 * N + field, N = 8 .. 16
  localparam logic [2:0] F_BANK = 3'd0, F_FINE = 3'd1, F_GAIN = 3'd2, F_TRIM = 3'd3,
                         F_STEP_UP = 3'd4, F_STEP_DN = 3'd5, F_WIDTH = 3'd6;

  // ERROR FLAGS
  localparam int E_RATIO = 0, E_INJECTING = 1, E_WINDOW = 2, E_KGAIN = 3, E_GAIN = 4,
                 E_TABLE_BUSY = 5, E_ADDRESS = 6, E_VALUE = 7, E_BAND = 8, E_INIT = 11,
                 E_WIDTH = 12;
  // 9: drift clipped, 10: no trim at any tap
  localparam int NE = 13;

  // RESET VALUES
  localparam logic [4:0]  RATIO_0 = 5'd16;
  localparam logic [3:0]  WIDTH_0 = 4'd0;          // code 0, no override
  localparam logic [2:0]  ENTRY_WIDTH_0 = 3'd0;     // the narrowest
  // the width rule's limits per code, from model/width.py (width_limits) on the pulse chain's
  // widths and the ring's speed counts at tt, ss and ff, -40 and 125 C
  // (code 7 first; 16 x the speed count a unit of ratio at which the code's pulse just fits)
  localparam logic [127:0] WLIMIT_0 = {16'd14915, 16'd13462, 16'd12013, 16'd10535, 16'd9115, 16'd7632,
                                       16'd6181, 16'd4745};
  localparam logic [3:0]  KGAIN_0 = 4'd2;
  localparam logic [15:0] TRACK_SHIFT_MIN = 16'd0;  // the least k taken
  localparam logic [15:0] TRACK_SHIFT_MAX = 16'd13;
  // 0.1 % of frequency (model/loop.py RECENTRE_DRIFT_DEFAULT) in 2^-17: 131.07. The null
  // moves 2.93 ps per 1 % of drift at ss; the 2.6 ps timing budget's other parts leave 0.38 ps
  localparam logic [15:0] RECENTRE_0 = 16'd131;
  localparam logic [11:0] WINDOW_0 = 12'd256;
  localparam logic [15:0] WINDOW_MIN = 16'd96;      // 6 N at N = 16: N + 1/2 counts 3 away
  localparam logic [15:0] BWIN_0 = 16'd4096;
  localparam logic [7:0]  SKEW_0 = 8'd128;
  localparam logic [6:0]  BANK_0 = 7'd64;
  localparam logic [9:0]  FINE_0 = 10'd512;
  localparam logic [15:0] GAIN_0 = 16'd4096;
  localparam logic [7:0]  TRIM_0 = 8'd128;         // the middle
  localparam logic [1:0]  TAP_0_LOW  = 2'd1;       // ratios 8 .. 12: p2, nearest mid-trim at tt
  localparam logic [1:0]  TAP_0_HIGH = 2'd2;       // ratios 13 .. 16: p1

  logic [NE-1:0] err_flags, refuse, events;
  logic [15:0]   drift_hi_held;            // DRIFT_HI as it was when DRIFT_LO was read
  logic [15:0]   recentres;                // re-centrings since reset, saturating

  logic          is_table, is_limit, injecting, accept, init_cmd;
  logic [3:0]    tidx;
  logic [4:0]    addr_n;
  logic [2:0]    addr_field;
  assign addr_n     = addr[7:3];
  assign addr_field = addr[2:0];
  logic [12:0]   ctrl_reserved;
  logic [15:0]   drift0_lo, drift0_hi, drift_lo;
  assign init_cmd      = wdata[15];
  assign ctrl_reserved = wdata[14:2];
  assign drift0_lo     = drift0[15:0];
  assign drift0_hi     = drift0[31:16];
  assign drift_lo      = drift[15:0];
  assign is_table   = (addr_n >= 5'd8) && (addr_n <= 5'd16) && (addr_field <= F_WIDTH);
  assign tidx       = 4'(addr_n - 5'd8);
  assign is_limit   = (addr_n == 5'd3);                     // 0x18 .. 0x1F
  assign injecting  = (state == S_INJECT) || (state == S_TRACK) || (state == S_TRIM) ||
                      (state == S_SKEW);
  assign events     = (NE'({trim_fail, drift_clipped, band_fail}) << E_BAND) |
                      (NE'(width_we && width_over) << E_WIDTH);

  // REFUSALS
  always_comb begin
    refuse = '0;
    if (we) begin
      if (is_table) begin
        if (state == S_BAND || (injecting && tidx == cur_idx)) refuse[E_TABLE_BUSY] = 1'b1;
        else case (addr_field)
          F_BANK:  refuse[E_VALUE] = (wdata > 16'd127);
          F_FINE:  refuse[E_VALUE] = (wdata > 16'd1023);
          F_GAIN:  refuse[E_GAIN]  = (wdata < 16'd1024);
          F_TRIM:  refuse[E_VALUE] = (wdata > 16'h03FF);            // tap and trim
          F_WIDTH: refuse[E_VALUE] = (wdata > 16'd7);
          default: refuse[E_VALUE] = (wdata > 16'd4095);           // the two bank steps
        endcase
      end else case (addr)
        A_CTRL:   if (ctrl_reserved != '0) refuse[E_VALUE] = 1'b1;
                  else refuse[E_INIT] = init_cmd && state != S_OFF && state != S_HALT;
        A_RATIO:  refuse[E_RATIO]  = (wdata < 16'd8) || (wdata > 16'd16);
        A_WIDTH, A_DUAL, A_SKEW:
                  if (injecting) refuse[E_INJECTING] = 1'b1;
                  else refuse[E_VALUE] = (addr == A_WIDTH) ? (wdata > 16'd15)
                                       : (addr == A_DUAL)  ? (wdata > 16'd1)
                                       :                     (wdata > 16'd255);
        A_KGAIN:  refuse[E_KGAIN]  = (wdata < TRACK_SHIFT_MIN) || (wdata > TRACK_SHIFT_MAX);
        A_WINDOW: refuse[E_WINDOW] = (wdata < WINDOW_MIN) || (wdata > 16'd4095);
        A_BWIN:   refuse[E_WINDOW] = (wdata < 16'd4096);
        A_DRIFT0_LO, A_DRIFT0_HI, A_ERR, A_RECENTRE: ;
        default:  if (!is_limit) refuse[E_ADDRESS] = 1'b1;          // unknown or read-only
                  else refuse[E_TABLE_BUSY] = (state == S_BAND);     // the width choice reads them
      endcase
    end
  end

  assign accept = we && (refuse == '0);

  always_comb begin
    entry_changed = '0;
    if (band_we) entry_changed[band_idx] = 1'b1;
    if (accept && is_table) entry_changed[tidx] = 1'b1;
    if (accept && addr == A_CTRL && init_cmd) entry_changed = '1;
  end

  // SETTINGS AND TABLE
  task automatic load_reset_values();
    en          <= 1'b0;
    warm        <= 1'b0;
    ratio       <= RATIO_0;
    width          <= WIDTH_0[2:0];
    width_override <= WIDTH_0[3];
    width_limit    <= WLIMIT_0;
    kgain       <= KGAIN_0;
    recentre    <= RECENTRE_0;
    window      <= WINDOW_0;
    band_window <= BWIN_0;
    drift0      <= '0;
    dual        <= 1'b0;
    skew        <= SKEW_0;
    skew_found  <= 1'b0;
    trim_found  <= '0;
    for (int n = 0; n < 9; n++) begin
      tab_bank[n]    <= BANK_0;
      tab_fine[n]    <= FINE_0;
      tab_gain[n]    <= GAIN_0;
      tab_trim[n]    <= TRIM_0;
      tab_tap[n]     <= (n <= 4) ? TAP_0_LOW : TAP_0_HIGH;
      tab_width[n]   <= ENTRY_WIDTH_0;
      tab_step_up[n] <= '0;
      tab_step_dn[n] <= '0;
    end
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      load_reset_values();
      err_flags <= '0;
    end else begin
      err_flags <= err_flags | refuse | events;
      if (band_we) begin
        tab_bank[band_idx]    <= band_bank;
        tab_fine[band_idx]    <= band_fine;
        tab_gain[band_idx]    <= band_gain;
        tab_step_up[band_idx] <= band_step_up;
        tab_step_dn[band_idx] <= band_step_dn;
      end
      if (width_we) begin
        tab_width[width_idx] <= width_value;
        if (width_value != tab_width[width_idx]) trim_found[width_idx] <= 1'b0;
      end
      if (trim_we) begin
        tab_trim[cur_idx]   <= trim_value;
        tab_tap[cur_idx]    <= tap_value;
        trim_found[cur_idx] <= 1'b1;
      end
      if (sweep_done) warm <= 1'b1;
      // skew loop, saturating
      if (skew_up && skew != 8'd255) skew <= skew + 1'b1;
      if (skew_dn && skew != 8'd0)   skew <= skew - 1'b1;
      if (skew_we) begin
        skew       <= skew_value;
        skew_found <= 1'b1;
      end

      if (accept) begin
        if (is_table) begin
          case (addr_field)
            F_BANK:    tab_bank[tidx]    <= wdata[6:0];
            F_FINE:    tab_fine[tidx]    <= wdata[9:0];
            F_GAIN:    tab_gain[tidx]    <= wdata;
            F_TRIM:    begin
                         tab_trim[tidx]   <= wdata[7:0];
                         tab_tap[tidx]    <= wdata[9:8];
                         trim_found[tidx] <= 1'b1;
                       end
            F_STEP_UP: tab_step_up[tidx] <= wdata[11:0];
            F_STEP_DN: tab_step_dn[tidx] <= wdata[11:0];
            default:   begin
                         // the null moves with the width: this entry's trim is searched again
                         tab_width[tidx] <= wdata[2:0];
                         if (wdata[2:0] != tab_width[tidx]) trim_found[tidx] <= 1'b0;
                       end
          endcase
        end else case (addr)
          A_CTRL:
            if (init_cmd) begin
              load_reset_values();
              err_flags <= events;
              en        <= wdata[0];
              warm      <= wdata[1];
            end else begin
              en   <= wdata[0];
              warm <= wdata[1];
            end
          A_RATIO:     ratio       <= wdata[4:0];
          A_WIDTH:     begin
                         width          <= wdata[2:0];
                         width_override <= wdata[3];
                         trim_found     <= '0;      // the detector's null moved with the width
                       end
          A_KGAIN:     kgain       <= wdata[3:0];
          A_RECENTRE:  recentre    <= wdata;
          A_WINDOW:    window      <= wdata[11:0];
          A_BWIN:      band_window <= wdata;
          A_DRIFT0_LO: drift0[15:0]  <= wdata;
          A_DRIFT0_HI: drift0[31:16] <= wdata;
          A_ERR:       err_flags   <= (err_flags & ~wdata[NE-1:0]) | events;
          A_DUAL:      dual        <= wdata[0];
          A_SKEW:      begin
                         skew       <= wdata[7:0];
                         skew_found <= 1'b1;
                       end
          default:     if (is_limit) width_limit[addr_field] <= wdata;
        endcase
      end
    end

  // READ PORT
  logic [15:0] rword;
  always_comb begin
    rword = '0;
    if (is_table) begin
      case (addr_field)
        F_BANK:    rword = 16'(tab_bank[tidx]);
        F_FINE:    rword = 16'(tab_fine[tidx]);
        F_GAIN:    rword = tab_gain[tidx];
        F_TRIM:    rword = {trim_found[tidx], 5'b0, tab_tap[tidx], tab_trim[tidx]};
        F_STEP_UP: rword = 16'(tab_step_up[tidx]);
        F_STEP_DN: rword = 16'(tab_step_dn[tidx]);
        default:   rword = 16'(tab_width[tidx]);
      endcase
    end else case (addr)
      A_CTRL:      rword = {14'b0, warm, en};
      A_RATIO:     rword = 16'(ratio);
      A_WIDTH:     rword = {12'b0, width_override, width};
      A_KGAIN:     rword = 16'(kgain);
      A_WINDOW:    rword = 16'(window);
      A_BWIN:      rword = band_window;
      A_DRIFT0_LO: rword = drift0_lo;
      A_DRIFT0_HI: rword = drift0_hi;
      A_STATUS:    rword = status;
      A_ERR:       rword = 16'(err_flags);
      A_DRIFT_LO:  rword = drift_lo;
      A_DRIFT_HI:  rword = drift_hi_held;
      A_COUNT:     rword = last_count;
      A_EARLY:     rword = last_early;
      A_OUT_BANK:  rword = out_bank_word;
      A_OUT_FINE:  rword = 16'(out_fine);
      A_MISSES:    rword = misses;
      A_LOSSES:    rword = losses;
      A_DUAL:      rword = 16'(dual);
      A_SKEW:      rword = {skew_found, 7'b0, skew};
      A_EARLY_F:   rword = last_early_f;
      A_SPEED:     rword = speed_count;
      A_RECENTRE:  rword = recentre;
      A_RECENTRES: rword = recentres;
      default:     rword = is_limit ? width_limit[addr_field] : '0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rdata         <= '0;
      err           <= 1'b0;
      drift_hi_held <= '0;
      recentres     <= '0;
    end else begin
      rdata <= rword;
      if (recentre_start && recentres != 16'hFFFF) recentres <= recentres + 1'b1;
      err   <= |err_flags;
      if (addr == A_DRIFT_LO) drift_hi_held <= drift[31:16];
    end
endmodule
