`timescale 1ps/1ps
// Band search of one ratio by counting div_clk edges, injection off; and the re-centring count.
module kokinj_band #(
  parameter int CW           = 20,
  parameter int SETTLE       = 6,       // output register, ring settling, 3-clock count latency
  parameter int SPEED_CYCLES = 4096     // the speed count's window, reference cycles
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          start,          // pulse
  input  logic          run,            // low: cancel; nothing of the search leaves
  input  logic          keep,           // with start: keep the base codes, find the drift
  input  logic          speed,          // with start: count the ring's speed and choose widths first
  input  logic          speed_all,      // with speed: every entry's width, else the one searched
  input  logic          recentre,       // with start: count at the codes in use, correct D
  input  logic [31:0]   drift_now,      // D (recentre)
  input  logic [3:0]    start_idx,      // with start: ratio - 8
  input  logic [11:0]   window,         // W, the binary searches
  input  logic [15:0]   band_window,    // T, fine code, gain and bank steps
  input  logic [CW-1:0] count,          // div_clk edge count, reference domain
  // BASE ENTRY (keep)
  input  logic [6:0]    base_bank,
  input  logic [9:0]    base_fine,
  input  logic [15:0]   base_gain,
  input  logic [11:0]   base_step_up,
  input  logic [11:0]   base_step_dn,
  // WIDTH RULE
  input  logic [7:0][15:0] width_limit, // code k fits ratio N when 16 count >= N limit[k]
  // RESULTS
  output logic          done,           // pulse: the search has ended
  output logic          fail,           // pulse with done: the ring cannot reach the ratio
  output logic [3:0]    idx,            // entry under search
  output logic [6:0]    bank,           // trial codes
  output logic [9:0]    fine,
  output logic          wb_we,          // pulse: write entry idx (not keep)
  output logic [6:0]    wb_bank,
  output logic [9:0]    wb_fine,
  output logic [15:0]   wb_gain,
  output logic [11:0]   wb_step_up,
  output logic [11:0]   wb_step_dn,
  output logic          drift_we,       // pulse: load the drift (keep)
  output logic [31:0]   drift_value,
  output logic          drift_clipped,
  output logic          speed_on,       // the speed count: fixed codes, the divider at 16
  output logic [15:0]   speed_count,    // div_clk edges over SPEED_CYCLES at the fixed code
  output logic          width_we,       // pulse: width_code for entry width_idx
  output logic [3:0]    width_idx,
  output logic [2:0]    width_code,
  output logic          width_over      // with width_we: even code 0 is past the limit
);
  localparam logic [4:0] B_IDLE = 5'd0, B_BANK = 5'd1, B_PICK0 = 5'd2, B_PICK1 = 5'd3,
                         B_FINE = 5'd4, B_LF = 5'd5, B_L0 = 5'd6, B_L1 = 5'd7, B_LU = 5'd8,
                         B_LD = 5'd9, B_DIVG = 5'd10, B_DIVU = 5'd11, B_DIVD = 5'd12,
                         B_DIVF = 5'd13, B_END = 5'd14, B_DRIFT = 5'd15, B_RC = 5'd16,
                         B_DIVR = 5'd17;
  localparam logic [1:0] M_IDLE = 2'd0, M_SETTLE = 2'd1, M_COUNT = 2'd2, M_DONE = 2'd3;
  localparam logic signed [21:0] FQ_MAX = 22'sd4094;   // 4 * 1023.5
  localparam logic signed [21:0] FQ_MIN = -22'sd2;
  localparam logic signed [47:0] D_MAX  = 48'sh7FFF_FFFF;

  logic [4:0]    step;
  logic          keep_q;
  logic          done_q, fail_q, wb_we_q, drift_we_q, clipped_q, width_we_q, width_over_q;
  logic [3:0]    bit_i;
  logic [1:0]    rounds;                 // long-window rounds after a bank walk
  logic [4:0]    moves;                  // bank codes walked this round
  logic [6:0]    bank_acc;
  logic [9:0]    fine_acc;
  logic [CW-1:0] c_pick, c_f, c_0, c_1, c_u, c_d;

  // COUNTING WINDOW
  logic [1:0]    m_state;
  logic          m_long;
  logic [CW-1:0] m_timer, m_start, m_result;
  logic [11:0]   w_q;                    // W and T as they were when the search began
  logic [15:0]   t_q;
  logic          m_go;                   // start a window with this clock's codes
  logic          window_done;
  assign window_done = (m_state == M_DONE);

  // RESULTS OF THIS SEARCH ONLY
  assign done          = done_q && run;
  assign fail          = fail_q && run;
  assign wb_we         = wb_we_q && run;
  assign drift_we      = drift_we_q && run;
  assign drift_clipped = clipped_q && run;
  assign width_we      = width_we_q && run;
  assign width_over    = width_over_q && run;

  // WIDTH CHOICE: the widest code whose pulse fits each ratio, one code a clock
  logic          choosing, all_q;
  logic [3:0]    choose_idx, last_idx;
  logic [2:0]    code_i;
  logic [20:0]   need;
  logic          fits;
  assign need     = (21'(choose_idx) + 21'd8) * 21'(width_limit[code_i]);
  assign fits     = {4'b0, speed_count, 4'b0} >= 24'(need);
  assign last_idx = all_q ? 4'd8 : idx;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      m_state  <= M_IDLE;
      m_timer  <= '0;
      m_start  <= '0;
      m_result <= '0;
    end else if (!run) m_state <= M_IDLE;
    else case (m_state)
      M_SETTLE:
        if (m_timer != '0) m_timer <= m_timer - 1'b1;
        else begin
          m_start <= count;
          m_timer <= (speed_on ? CW'(SPEED_CYCLES) : m_long ? CW'(t_q) : CW'(w_q)) - 1'b1;
          m_state <= M_COUNT;
        end
      M_COUNT:
        if (m_timer != '0) m_timer <= m_timer - 1'b1;
        else begin
          m_result <= count - m_start;
          m_state  <= M_DONE;
        end
      M_DONE:
        m_state <= M_IDLE;
      default:
        if (m_go) begin
          m_state <= M_SETTLE;
          m_timer <= CW'(SETTLE - 1);
        end
    endcase


  // DIVIDER
  logic          div_start, div_done;
  logic [47:0]   div_num, div_quo;
  logic [27:0]   div_den;
  logic          div_busy;
  kokinj_divider #(.NW(48), .DW(28)) u_divider (
    .clk(clk), .rst_n(rst_n), .start(div_start), .num(div_num), .rem0('0), .den(div_den),
    .busy(div_busy), .done(div_done), .quo(div_quo));

  // COMPARISONS
  logic [CW-1:0] w_cnt, t_cnt, dist0, dist1, gain_diff, f_fast, f_slow;
  logic          faster;
  assign w_cnt     = CW'(w_q);
  assign t_cnt     = CW'(t_q);
  assign faster    = m_result > w_cnt;
  assign dist0     = (c_pick > w_cnt) ? c_pick - w_cnt : w_cnt - c_pick;
  assign dist1     = (m_result > w_cnt) ? m_result - w_cnt : w_cnt - m_result;
  assign gain_diff = c_0 - c_1;
  assign f_fast    = c_f - t_cnt;         // used when c_f > T
  assign f_slow    = t_cnt - c_f;

  logic [6:0]    bank_kept;
  logic [9:0]    fine_kept;
  assign bank_kept = faster ? bank : bank_acc;
  assign fine_kept = faster ? fine : fine_acc;

  // FINE CODE AND DRIFT
  logic signed [21:0] fq, fq_shift;       // found fine code, quarter LSBs, before the limits
  logic [6:0]         bank_end;
  logic               shift_up, shift_dn, reach;
  logic signed [21:0] dq;                 // found minus base, quarter LSBs at the base bank
  logic signed [8:0]  bank_moves;
  logic signed [21:0] bank_walk;          // bank codes moved, in quarter LSBs
  logic signed [38:0] drift_prod;
  logic signed [47:0] drift_wide;
  logic [11:0]        walk_up, walk_dn;   // steps for a walk: measured now, or the entry's
  assign walk_up    = keep_q ? base_step_up : wb_step_up;
  assign walk_dn    = keep_q ? base_step_dn : wb_step_dn;
  assign shift_up   = fq > FQ_MAX && bank_acc != 7'd127 && walk_up != '0;
  assign shift_dn   = fq < FQ_MIN && bank_acc != 7'd0   && walk_dn != '0;
  assign fq_shift   = shift_up ? fq - 22'(walk_up) : shift_dn ? fq + 22'(walk_dn) : fq;
  assign bank_end   = shift_up ? bank_acc + 1'b1 : shift_dn ? bank_acc - 1'b1 : bank_acc;
  assign reach      = fq <= FQ_MAX && fq >= FQ_MIN;
  assign bank_moves = $signed({2'b0, bank_acc}) - $signed({2'b0, base_bank});
  assign bank_walk  = bank_moves * $signed({1'b0, (bank_moves > 0) ? base_step_up
                                                                  : base_step_dn});
  assign dq         = fq - $signed(22'({base_fine, 2'b00})) + bank_walk;
  assign drift_prod = dq * $signed({1'b0, base_gain});
  assign drift_wide = 48'(drift_prod) <<< 3;      // D, LSB 2^-33

  // RE-CENTRING: a ring counting c over T at the codes in use is (c - T) / c fast, and D takes
  // that fraction more load: D' = D + (c - T) 2^33 / c
  logic [CW-1:0]      rc_off;             // |c - T| of the window just counted
  logic [13:0]        rc_num;             // limited: 2^14 / c is beyond the drift word at any T
  logic               rc_fast;            // c_f > T, once c_f holds the count
  logic signed [49:0] rc_sum;
  assign rc_off  = (m_result > t_cnt) ? m_result - t_cnt : t_cnt - m_result;
  assign rc_num  = (rc_off > CW'(14'h3FFF)) ? 14'h3FFF : rc_off[13:0];
  assign rc_fast = c_f > t_cnt;
  assign rc_sum  = 50'($signed(drift_now)) +
                   (rc_fast ? $signed({2'b0, div_quo}) : -$signed({2'b0, div_quo}));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step          <= B_IDLE;
      keep_q        <= 1'b0;
      w_q           <= 12'd96;
      t_q           <= 16'd4096;
      idx           <= '0;
      bit_i         <= '0;
      rounds        <= '0;
      moves         <= '0;
      bank          <= 7'd64;
      fine          <= 10'd512;
      bank_acc      <= '0;
      fine_acc      <= '0;
      m_long        <= 1'b0;
      m_go          <= 1'b0;
      {c_pick, c_f, c_0, c_1, c_u, c_d} <= '0;
      fq            <= '0;
      div_start     <= 1'b0;
      div_num       <= '0;
      div_den       <= '0;
      done_q        <= 1'b0;
      fail_q        <= 1'b0;
      wb_we_q       <= 1'b0;
      wb_bank       <= '0;
      wb_fine       <= '0;
      wb_gain       <= '0;
      wb_step_up    <= '0;
      wb_step_dn    <= '0;
      drift_we_q    <= 1'b0;
      drift_value   <= '0;
      clipped_q     <= 1'b0;
      speed_on      <= 1'b0;
      speed_count   <= '0;
      choosing      <= 1'b0;
      all_q         <= 1'b0;
      code_i        <= '0;
      choose_idx    <= '0;
      width_idx     <= '0;
      width_code    <= '0;
      width_we_q    <= 1'b0;
      width_over_q  <= 1'b0;
    end else begin
      done_q        <= 1'b0;
      fail_q        <= 1'b0;
      wb_we_q       <= 1'b0;
      drift_we_q    <= 1'b0;
      clipped_q     <= 1'b0;
      width_we_q    <= 1'b0;
      width_over_q  <= 1'b0;
      div_start     <= 1'b0;
      m_go          <= 1'b0;

      if (start) begin
        keep_q   <= keep;
        w_q      <= window;
        t_q      <= band_window;
        idx      <= start_idx;
        all_q    <= speed_all;
        rounds   <= '0;
        moves    <= '0;
        bank_acc <= '0;
        m_long   <= recentre;
        m_go     <= 1'b1;
        if (recentre) begin
          // one long window at the codes in use, which the output register keeps
          speed_on <= 1'b0;
          step     <= B_RC;
        end else if (speed) begin
          // bank 0, fine 0: the ring's load is mostly its own devices there, as the pulse's is
          speed_on <= 1'b1;
          step     <= B_IDLE;
          bank     <= 7'd0;
          fine     <= 10'd0;
        end else begin
          step  <= B_BANK;
          bit_i <= 4'd6;
          bank  <= 7'd64;
          fine  <= 10'd512;
        end
      end else if (!run) begin
        step     <= B_IDLE;
        speed_on <= 1'b0;
        choosing <= 1'b0;
      end else if (speed_on && window_done) begin
        speed_count <= (m_result > CW'(16'hFFFF)) ? 16'hFFFF : m_result[15:0];
        speed_on    <= 1'b0;
        choosing    <= 1'b1;
        choose_idx  <= all_q ? 4'd0 : idx;
        code_i      <= 3'd7;
      end else if (choosing) begin
        if (fits || code_i == '0) begin
          width_we_q   <= 1'b1;
          width_idx    <= choose_idx;
          width_code   <= code_i;
          width_over_q <= !fits;
          code_i       <= 3'd7;
          if (choose_idx == last_idx) begin
            choosing <= 1'b0;
            step     <= B_BANK;
            bit_i    <= 4'd6;
            bank     <= 7'd64;
            fine     <= 10'd512;
            m_go     <= 1'b1;
          end else choose_idx <= choose_idx + 1'b1;
        end else code_i <= code_i - 1'b1;
      end else if (window_done || step >= B_DIVG) begin
        case (step)
          B_RC:
            if (window_done && !div_busy) begin
              c_f       <= m_result;
              step      <= B_DIVR;
              div_start <= 1'b1;
              div_num   <= 48'(rc_num) << 33;
              div_den   <= 28'(m_result);
            end
          B_DIVR:
            if (div_done) begin
              if (rc_sum > 50'(D_MAX))       drift_value <= 32'(D_MAX);
              else if (rc_sum < -50'(D_MAX)) drift_value <= 32'(-D_MAX);
              else                           drift_value <= rc_sum[31:0];
              clipped_q  <= (rc_sum > 50'(D_MAX)) || (rc_sum < -50'(D_MAX));
              drift_we_q <= 1'b1;
              step       <= B_IDLE;
              done_q     <= 1'b1;
            end
          // bank, binary: a trial bit stays when the ring counts fast (more bank is slower)
          B_BANK: begin
            bank_acc <= bank_kept;
            if (bit_i == 4'd0) begin
              step <= B_PICK0;
              bank <= bank_kept;
            end else begin
              bit_i <= bit_i - 1'b1;
              bank  <= bank_kept | (7'd1 << (bit_i - 1'b1));
            end
            m_go <= 1'b1;
          end
          B_PICK0: begin
            c_pick <= m_result;
            if (bank_acc == 7'd127) begin
              step     <= B_FINE;
              bit_i    <= 4'd9;
              fine_acc <= '0;
              fine     <= 10'd512;
            end else begin
              step <= B_PICK1;
              bank <= bank_acc + 1'b1;
            end
            m_go <= 1'b1;
          end
          B_PICK1: begin
            // keep b* unless b*+1 counts nearer to W
            if (dist1 < dist0) bank_acc <= bank_acc + 1'b1;
            else               bank     <= bank_acc;
            step     <= B_FINE;
            bit_i    <= 4'd9;
            fine_acc <= '0;
            fine     <= 10'd512;
            m_go     <= 1'b1;
          end
          // fine, binary, same rule
          B_FINE: begin
            fine_acc <= fine_kept;
            if (bit_i == 4'd0) begin
              step   <= B_LF;
              fine   <= fine_kept;
              m_long <= 1'b1;
            end else begin
              bit_i <= bit_i - 1'b1;
              fine  <= fine_kept | (10'd1 << (bit_i - 1'b1));
            end
            m_go <= 1'b1;
          end
          // long windows
          B_LF: begin
            c_f  <= m_result;
            step <= B_L0;
            fine <= 10'd0;
            m_go <= 1'b1;
          end
          B_L0: begin
            c_0  <= m_result;
            step <= B_L1;
            fine <= 10'd1023;
            m_go <= 1'b1;
          end
          B_L1: begin
            c_1  <= m_result;
            fine <= fine_acc;
            c_u  <= c_f;                          // no step measured: zero difference
            c_d  <= c_f;
            if (!keep_q && bank_acc != 7'd127) begin
              step <= B_LU;
              bank <= bank_acc + 1'b1;
              m_go <= 1'b1;
            end else if (!keep_q && bank_acc != 7'd0) begin
              step <= B_LD;
              bank <= bank_acc - 1'b1;
              m_go <= 1'b1;
            end else step <= B_DIVG;
          end
          B_LU: begin
            c_u <= m_result;
            if (bank_acc != 7'd0) begin
              step <= B_LD;
              bank <= bank_acc - 1'b1;
              m_go <= 1'b1;
            end else begin
              step <= B_DIVG;
              bank <= bank_acc;
            end
          end
          B_LD: begin
            c_d  <= m_result;
            step <= B_DIVG;
            bank <= bank_acc;
          end
          // GAIN = (c(b,0) - c(b,1023)) 2^28 / (T 1023), UQ0.28 a fine LSB
          B_DIVG:
            if (!div_start && !div_busy && !div_done) begin
              if (c_0 <= c_1) begin
                step <= B_IDLE;
                done_q <= 1'b1;
                fail_q <= 1'b1;
              end else begin
                div_start <= 1'b1;
                div_num   <= 48'(gain_diff) << 28;
                div_den   <= 28'(t_q) * 28'd1023;
              end
            end else if (div_done) begin
              wb_gain   <= (div_quo < 48'd1024) ? 16'd1024 :
                           (div_quo > 48'd65535) ? 16'hFFFF : div_quo[15:0];
              step      <= B_DIVU;
              div_start <= 1'b1;
              div_num   <= (c_f > c_u) ? 48'(c_f - c_u) * 48'd4092 : 48'd0;
              div_den   <= 28'(gain_diff);
            end
          // bank steps, UQ10.2 fine LSBs
          B_DIVU:
            if (div_done) begin
              wb_step_up <= (div_quo > 48'd4095) ? 12'd4095 : div_quo[11:0];
              step       <= B_DIVD;
              div_start  <= 1'b1;
              div_num    <= (c_d > c_f) ? 48'(c_d - c_f) * 48'd4092 : 48'd0;
              div_den    <= 28'(gain_diff);
            end
          B_DIVD:
            if (div_done) begin
              wb_step_dn <= (div_quo > 48'd4095) ? 12'd4095 : div_quo[11:0];
              step       <= B_DIVF;
              div_start  <= 1'b1;
              div_num    <= 48'((c_f > t_cnt) ? f_fast : f_slow) * 48'd4092;
              div_den    <= 28'(gain_diff);
            end
          // the count over T off by c - T: fine moves by 1023 (c - T) / (c(b,0) - c(b,1023))
          B_DIVF:
            if (div_done) begin
              if (div_quo > 48'd1048575) fq <= (c_f > t_cnt) ? 22'sh0FFFFF : -22'sh0FFFFF;
              else if (c_f > t_cnt) fq <= $signed(22'({fine_acc, 2'b00})) + $signed(22'(div_quo[19:0]));
              else                  fq <= $signed(22'({fine_acc, 2'b00})) - $signed(22'(div_quo[19:0]));
              step <= B_END;
            end
          // a coarse bank search off by more than the fine range: walk the bank by the
          // measured steps, then measure the long windows again at the new bank
          B_END:
            if ((fq > FQ_MAX || fq < FQ_MIN) && rounds != 2'd2 && (shift_up || shift_dn) &&
                moves != 5'd31) begin
              fq       <= fq_shift;
              bank_acc <= bank_end;
              moves    <= moves + 1'b1;
            end else if (moves != '0 && rounds != 2'd2) begin
              rounds   <= rounds + 1'b1;
              moves    <= '0;
              fine_acc <= (fq > 22'sd4092) ? 10'd1023 : (fq < 0) ? 10'd0 : 10'((fq + 22'sd2) >>> 2);
              fine     <= (fq > 22'sd4092) ? 10'd1023 : (fq < 0) ? 10'd0 : 10'((fq + 22'sd2) >>> 2);
              bank     <= bank_acc;
              step     <= B_LF;
              m_go     <= 1'b1;
            end else if (!reach) begin
              step <= B_IDLE;
              done_q <= 1'b1;
              fail_q <= 1'b1;
            end else if (keep_q) step <= B_DRIFT;
            else begin
              wb_bank <= bank_acc;
              wb_fine <= (fq > 22'sd4092) ? 10'd1023 : (fq < 0) ? 10'd0
                         : 10'((fq + 22'sd2) >>> 2);
              wb_we_q <= 1'b1;
              step    <= B_IDLE;
              done_q  <= 1'b1;
            end
          B_DRIFT: begin
            if (drift_wide > D_MAX)       drift_value <= 32'(D_MAX);
            else if (drift_wide < -D_MAX) drift_value <= 32'(-D_MAX);
            else                          drift_value <= drift_wide[31:0];
            clipped_q   <= (drift_wide > D_MAX) || (drift_wide < -D_MAX);
            drift_we_q  <= 1'b1;
            step        <= B_IDLE;
            done_q      <= 1'b1;
          end
          default: step <= B_IDLE;
        endcase
      end
    end
endmodule
