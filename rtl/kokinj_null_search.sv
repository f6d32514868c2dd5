`timescale 1ps/1ps
// Binary search of the trim or the skew code for balanced detector signs, injection on.
module kokinj_null_search #(
  parameter int SETTLE    = 6,           // output register, pulse generator, two sync flops
  parameter int TAP_STEPS = 3            // every other tap once
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,             // pulse
  input  logic        run,               // low: cancel; nothing of the search leaves
  input  logic        skew_mode,         // 0: trim on early_r, 1: skew on early_f
  input  logic [11:0] window,            // W, decisions a trial
  input  logic [1:0]  tap_start,         // the entry's tap (trim search)
  input  logic        early_r,           // decisions of the tap in use
  input  logic        early_f,
  output logic [7:0]  code,              // trial code
  output logic [1:0]  tap,               // trial tap; with done, the tap found
  output logic        busy,
  output logic        done,              // pulse, with result
  output logic        not_found,         // with done: no tap's null inside the trim range
  output logic [7:0]  result
);
  // A larger trim puts smp earlier (fewer early decisions); a larger skew puts the falling
  // smp later (more early_f). The search finds the highest code still on the low side, then
  // takes that code or the next, whichever balances better. The bits end on a code measured
  // low whose next code was a refused trial, so only a stable null (early below, late above)
  // of the square wave is taken; at the trim's ends the tap steps instead: still low at 255,
  // a lower tap (T/8 less lead); high at 0, a higher one.
  localparam logic [1:0] P_BITS = 2'd0, P_LOW = 2'd1, P_HIGH = 2'd2;
  localparam logic [7:0] MIDDLE = 8'd128, TOP = 8'd255;

  logic        done_q, missed_q;
  logic [1:0]  phase;
  logic        mode;
  logic [2:0]  bit_i;
  logic [1:0]  steps;                    // tap steps taken
  logic [7:0]  acc;
  logic [11:0] w_q, left;
  logic [12:0] e_cnt, e_low;
  logic [3:0]  settle;
  logic        counting, trial_end;
  logic        early, low_side, beyond_top, beyond_zero;
  logic signed [14:0] bal_now, bal_low;   // 2E - W
  logic [14:0] dist_low, dist_high;

  assign early       = mode ? early_f : early_r;
  assign bal_now     = $signed({1'b0, e_cnt, 1'b0}) - $signed({3'b0, w_q});
  assign bal_low     = $signed({1'b0, e_low, 1'b0}) - $signed({3'b0, w_q});
  assign low_side    = mode ? (bal_now < 0) : (bal_now > 0);
  assign trial_end   = busy && counting && (left == '0);
  assign dist_low    = (bal_low < 0) ? 15'(-bal_low) : 15'(bal_low);
  assign dist_high   = (bal_now < 0) ? 15'(-bal_now) : 15'(bal_now);
  // trim ends: more lead wanted than code 255 gives, or less than code 0
  assign beyond_top  = !mode && (acc == TOP) && low_side;
  assign beyond_zero = !mode && (acc == '0) && !low_side;

  task automatic trial(input logic [7:0] value);
    code     <= value;
    settle   <= 4'(SETTLE - 1);
    counting <= 1'b0;
  endtask

  task automatic restart_bits();
    phase <= P_BITS;
    bit_i <= 3'd7;
    acc   <= '0;
    trial(MIDDLE);
  endtask

  task automatic finish(input logic [7:0] value, input logic missed);
    busy     <= 1'b0;
    done_q   <= 1'b1;
    missed_q <= missed;
    result   <= value;
  endtask

  // RESULTS OF THIS SEARCH ONLY
  assign done      = done_q && run;
  assign not_found = missed_q && run;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase     <= P_BITS;
      mode      <= 1'b0;
      bit_i     <= '0;
      steps     <= '0;
      acc       <= '0;
      w_q       <= 12'd96;
      left      <= '0;
      e_cnt     <= '0;
      e_low     <= '0;
      settle    <= '0;
      counting  <= 1'b0;
      code      <= '0;
      tap       <= 2'd2;
      busy      <= 1'b0;
      done_q    <= 1'b0;
      missed_q  <= 1'b0;
      result    <= '0;
    end else begin
      done_q   <= 1'b0;
      missed_q <= 1'b0;
      if (start) begin
        mode  <= skew_mode;
        w_q   <= window;
        tap   <= tap_start;
        steps <= '0;
        busy  <= 1'b1;
        restart_bits();
      end else if (!run) begin
        busy     <= 1'b0;
        counting <= 1'b0;
      end else if (busy && !counting) begin
        if (settle != '0) settle <= settle - 1'b1;
        else begin
          counting <= 1'b1;
          left     <= w_q - 1'b1;
          e_cnt    <= 13'(early);
        end
      end else if (busy && !trial_end) begin
        left  <= left - 1'b1;
        e_cnt <= e_cnt + 13'(early);
      end else if (trial_end) begin
        case (phase)
          P_BITS:
            if (bit_i == '0) begin
              phase <= P_LOW;
              acc   <= low_side ? code : acc;
              trial(low_side ? code : acc);
            end else begin
              bit_i <= bit_i - 1'b1;
              acc   <= low_side ? code : acc;
              trial((low_side ? code : acc) | (8'd1 << (bit_i - 1'b1)));
            end
          P_LOW:
            if (beyond_top || beyond_zero) begin
              // the tap's nulls lie outside the range: the next tap, T/8 away (modulo 4,
              // since the decision repeats every T/2)
              if (steps == 2'(TAP_STEPS)) finish(acc, 1'b1);
              else begin
                steps <= steps + 1'b1;
                tap   <= beyond_top ? tap - 1'b1 : tap + 1'b1;
                restart_bits();
              end
            end else if (acc == TOP || !low_side) finish(acc, 1'b0);
            else begin
              phase <= P_HIGH;
              e_low <= e_cnt;
              trial(acc + 1'b1);
            end
          default: finish((dist_high < dist_low) ? acc + 1'b1 : acc, 1'b0);
        endcase
      end
    end
endmodule
