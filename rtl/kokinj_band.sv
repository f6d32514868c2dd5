`timescale 1ps/1ps
// Band search of one ratio, or of every ratio, by counting div_clk edges with injection off.
module kokinj_band #(
  parameter int CW     = 20,
  parameter int SETTLE = 6              // output register, ring settling, 3-clock count latency
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          start,          // pulse
  input  logic          all,            // with start: ratios 8..16 (1) or ratio_one only (0)
  input  logic [4:0]    ratio_one,
  input  logic [11:0]   window,         // W
  input  logic [2:0]    gwin,           // long window T = W << gwin
  input  logic [CW-1:0] count,          // div_clk edge count, reference domain
  output logic          done,           // pulse: the search has ended
  output logic          all_done,       // pulse with done when every ratio was searched
  output logic [3:0]    idx,            // entry under search: ratio - 8 (the divider's N)
  output logic [6:0]    bank,           // trial codes
  output logic [9:0]    fine,
  output logic          wb_we,          // pulse: write entry idx
  output logic [6:0]    wb_bank,
  output logic [9:0]    wb_fine,
  output logic [15:0]   wb_gain,
  output logic [11:0]   wb_step_up,
  output logic [11:0]   wb_step_dn,
  output logic          fail            // pulse: the fine-gain counts were not in order
);
  localparam logic [3:0] B_IDLE = 4'd0, B_BANK = 4'd1, B_PICK0 = 4'd2, B_PICK1 = 4'd3,
                         B_FINE = 4'd4, B_GAIN0 = 4'd5, B_GAIN1 = 4'd6, B_MID = 4'd7,
                         B_UP = 4'd8, B_DN = 4'd9, B_DIVG = 4'd10, B_DIVU = 4'd11,
                         B_DIVD = 4'd12, B_DIVC = 4'd13, B_WRITE = 4'd14;
  localparam logic [1:0] M_IDLE = 2'd0, M_SETTLE = 2'd1, M_COUNT = 2'd2, M_DONE = 2'd3;

  logic [3:0]    step;
  logic          search_all;
  logic [3:0]    bit_i;
  logic [6:0]    bank_acc;
  logic [9:0]    fine_acc;
  logic [CW-1:0] c0, ca, cb, cm, cu;

  // one counting window at a time
  logic [1:0]    m_state;
  logic          m_long;
  logic [CW-1:0] m_timer, m_start, m_result;
  logic [CW-1:0] m_window;
  logic [11:0]   win_q;                   // W and GWIN as they were when the search began
  logic [2:0]    gwin_q;
  assign m_window = m_long ? CW'({8'b0, win_q} << gwin_q) : CW'(win_q);

  // the divider for the gain and the steps
  logic          div_start, div_done;
  logic [47:0]   div_num, div_quo;
  logic [21:0]   div_den;
  /* verilator lint_off UNUSEDSIGNAL */
  logic          div_busy;                // the steps below wait for div_done instead
  /* verilator lint_on UNUSEDSIGNAL */
  kokinj_divider #(.NW(48), .DW(22), .STEPS(2)) u_divider (
    .clk(clk), .rst_n(rst_n), .start(div_start), .num(div_num), .den(div_den),
    .busy(div_busy), .done(div_done), .quo(div_quo));

  logic [CW-1:0] w_cnt;                   // W as a count
  logic          faster;                  // the last short window counted more than W
  logic [CW-1:0] dist0, dist1;
  logic [CW-1:0] gain_diff;
  assign w_cnt     = CW'(win_q);
  assign faster    = m_result > w_cnt;
  assign dist0     = (c0 > w_cnt) ? c0 - w_cnt : w_cnt - c0;
  assign dist1     = (m_result > w_cnt) ? m_result - w_cnt : w_cnt - m_result;
  assign gain_diff = ca - cb;

  // a trial bit stays when the ring counted fast
  logic [6:0]    bank_kept;
  logic [9:0]    fine_kept;
  assign bank_kept = faster ? bank : bank_acc;
  assign fine_kept = faster ? fine : fine_acc;

  // start a window with the codes of this clock's assignment
  task automatic measure(input logic long_window);
    m_state <= M_SETTLE;
    m_long  <= long_window;
    m_timer <= CW'(SETTLE - 1);
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step       <= B_IDLE;
      search_all <= 1'b0;
      win_q      <= 12'd64;
      gwin_q     <= '0;
      idx        <= '0;
      bit_i      <= '0;
      bank       <= 7'd64;
      fine       <= 10'd512;
      bank_acc   <= '0;
      fine_acc   <= '0;
      {c0, ca, cb, cm, cu} <= '0;
      m_state    <= M_IDLE;
      m_long     <= 1'b0;
      m_timer    <= '0;
      m_start    <= '0;
      m_result   <= '0;
      div_start  <= 1'b0;
      div_num    <= '0;
      div_den    <= '0;
      done       <= 1'b0;
      all_done   <= 1'b0;
      wb_we      <= 1'b0;
      wb_bank    <= '0;
      wb_fine    <= '0;
      wb_gain    <= '0;
      wb_step_up <= '0;
      wb_step_dn <= '0;
      fail       <= 1'b0;
    end else begin
      done      <= 1'b0;
      all_done  <= 1'b0;
      wb_we     <= 1'b0;
      div_start <= 1'b0;
      fail      <= 1'b0;

      // the counting window
      case (m_state)
        M_SETTLE:
          if (m_timer != '0) m_timer <= m_timer - 1'b1;
          else begin
            m_start <= count;
            m_timer <= m_window - 1'b1;
            m_state <= M_COUNT;
          end
        M_COUNT:
          if (m_timer != '0) m_timer <= m_timer - 1'b1;
          else begin
            m_result <= count - m_start;
            m_state  <= M_DONE;
          end
        default: ;
      endcase

      if (start) begin
        search_all <= all;
        win_q      <= window;
        gwin_q     <= gwin;
        idx        <= all ? 4'd0 : 4'(ratio_one - 5'd8);
        step       <= B_BANK;
        bit_i      <= 4'd6;
        bank_acc   <= '0;
        bank       <= 7'd64;
        fine       <= 10'd512;
        measure(1'b0);
      end else if (m_state == M_DONE || step >= B_DIVG) begin
        if (m_state == M_DONE) m_state <= M_IDLE;
        case (step)
          B_BANK: begin
            bank_acc <= bank_kept;
            if (bit_i == 4'd0) begin
              step <= B_PICK0;
              bank <= bank_kept;
            end else begin
              bit_i <= bit_i - 1'b1;
              bank  <= bank_kept | (7'd1 << (bit_i - 1'b1));
            end
            measure(1'b0);
          end
          B_PICK0: begin
            c0 <= m_result;
            if (bank_acc == 7'd127) begin
              step     <= B_FINE;
              bit_i    <= 4'd9;
              fine_acc <= '0;
              fine     <= 10'd512;
            end else begin
              step <= B_PICK1;
              bank <= bank_acc + 1'b1;
            end
            measure(1'b0);
          end
          B_PICK1: begin
            // keep b* unless b*+1 counts nearer to W
            if (dist1 < dist0) bank_acc <= bank_acc + 1'b1;
            else               bank     <= bank_acc;
            step     <= B_FINE;
            bit_i    <= 4'd9;
            fine_acc <= '0;
            fine     <= 10'd512;
            measure(1'b0);
          end
          B_FINE: begin
            fine_acc <= fine_kept;
            if (bit_i == 4'd0) begin
              step <= B_GAIN0;
              fine <= 10'd0;
              measure(1'b1);
            end else begin
              bit_i <= bit_i - 1'b1;
              fine  <= fine_kept | (10'd1 << (bit_i - 1'b1));
              measure(1'b0);
            end
          end
          B_GAIN0: begin
            ca   <= m_result;
            step <= B_GAIN1;
            fine <= 10'd1023;
            measure(1'b1);
          end
          B_GAIN1: begin
            cb   <= m_result;
            step <= B_MID;
            fine <= fine_acc;
            measure(1'b1);
          end
          B_MID: begin
            cm <= m_result;
            if (bank_acc != 7'd127) begin
              step <= B_UP;
              bank <= bank_acc + 1'b1;
              measure(1'b1);
            end else if (bank_acc != 7'd0) begin
              cu   <= m_result;                  // no step up: zero difference
              step <= B_DN;
              bank <= bank_acc - 1'b1;
              measure(1'b1);
            end else begin
              cu        <= m_result;
              step      <= B_DIVG;
              div_start <= 1'b1;
              div_num   <= 48'(gain_diff) << (5'd28 - 5'(gwin_q));
              div_den   <= 22'(win_q) * 22'd1023;
            end
          end
          B_UP: begin
            cu <= m_result;
            if (bank_acc != 7'd0) begin
              step <= B_DN;
              bank <= bank_acc - 1'b1;
              measure(1'b1);
            end else begin
              m_result  <= cm;                   // no step down: zero difference
              step      <= B_DIVG;
              bank      <= bank_acc;
              div_start <= 1'b1;
              div_num   <= 48'(gain_diff) << (5'd28 - 5'(gwin_q));
              div_den   <= 22'(win_q) * 22'd1023;
            end
          end
          B_DN: begin
            // m_result keeps count(b-1, F) for B_DIVD
            step      <= B_DIVG;
            bank      <= bank_acc;
            div_start <= 1'b1;
            div_num   <= 48'(gain_diff) << (5'd28 - 5'(gwin_q));
            div_den   <= 22'(win_q) * 22'd1023;
          end
          B_DIVG:
            if (div_done) begin
              if (ca <= cb || div_quo < 48'd1024) begin
                wb_gain <= 16'd1024;
                fail    <= 1'b1;
              end else if (div_quo > 48'd65535) wb_gain <= 16'hFFFF;
              else                               wb_gain <= div_quo[15:0];
              step      <= B_DIVU;
              div_start <= 1'b1;
              div_num   <= (cm > cu) ? 48'(cm - cu) * 48'd4092 : 48'd0;
              div_den   <= (ca > cb) ? 22'(gain_diff) : 22'd1;
            end
          B_DIVU:
            if (div_done) begin
              wb_step_up <= (div_quo > 48'd4095) ? 12'd4095 : div_quo[11:0];
              step       <= B_DIVD;
              div_start  <= 1'b1;
              div_num    <= (m_result > cm) ? 48'(m_result - cm) * 48'd4092 : 48'd0;
              div_den    <= (ca > cb) ? 22'(gain_diff) : 22'd1;
            end
          B_DIVD:
            if (div_done) begin
              wb_step_dn <= (div_quo > 48'd4095) ? 12'd4095 : div_quo[11:0];
              step       <= B_DIVC;
              div_start  <= 1'b1;
              div_num    <= (48'd1023 << gwin_q) + 48'(gain_diff);
              div_den    <= (ca > cb) ? {1'b0, gain_diff, 1'b0} : 22'd2;
            end
          B_DIVC:
            if (div_done) begin
              if (ca <= cb)                               wb_fine <= fine_acc;
              else if (48'(fine_acc) + div_quo > 48'd1023) wb_fine <= 10'd1023;
              else                                        wb_fine <= fine_acc + div_quo[9:0];
              wb_bank <= bank_acc;
              wb_we   <= 1'b1;
              step    <= B_WRITE;
            end
          B_WRITE:
            if (search_all && idx != 4'd8) begin
              idx      <= idx + 1'b1;
              step     <= B_BANK;
              bit_i    <= 4'd6;
              bank_acc <= '0;
              bank     <= 7'd64;
              fine     <= 10'd512;
              measure(1'b0);
            end else begin
              step     <= B_IDLE;
              done     <= 1'b1;
              all_done <= search_all;
            end
          default: step <= B_IDLE;
        endcase
      end
    end
endmodule
