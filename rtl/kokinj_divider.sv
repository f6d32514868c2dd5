`timescale 1ps/1ps
// Sequential restoring divider, a few quotient bits a clock.
module kokinj_divider #(
  parameter int NW    = 32,             // numerator and quotient width (a multiple of STEPS)
  parameter int DW    = 16,             // denominator width
  parameter int STEPS = 1               // restoring steps unrolled in one clock
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          start,
  input  logic [NW-1:0] num,
  input  logic [DW-1:0] den,
  output logic          busy,
  output logic          done,           // one clock, with quo valid
  output logic [NW-1:0] quo
);
  localparam int CYCLES = NW / STEPS;
  localparam int TW     = $clog2(CYCLES + 1);

  logic [DW:0]   rem, rem_next;
  logic [NW-1:0] q, q_next;
  logic [DW-1:0] d;
  logic [TW-1:0] left;

  // STEPS restoring steps: shift the next numerator bit into the remainder, subtract the
  // denominator where it fits, and shift the quotient bit in.
  function automatic logic [DW+NW:0] div_steps(input logic [DW:0] r_in,
                                                input logic [NW-1:0] q_in,
                                                input logic [DW-1:0] den_in);
    logic [DW:0]   r;
    logic [NW-1:0] qq;
    r  = r_in;
    qq = q_in;
    for (int s = 0; s < STEPS; s++) begin
      r  = {r[DW-1:0], qq[NW-1]};
      qq = {qq[NW-2:0], 1'b0};
      if (r >= {1'b0, den_in}) begin
        r     = r - {1'b0, den_in};
        qq[0] = 1'b1;
      end
    end
    return {r, qq};
  endfunction

  assign {rem_next, q_next} = div_steps(rem, q, d);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rem  <= '0;
      q    <= '0;
      d    <= '0;
      left <= '0;
      busy <= 1'b0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        rem  <= '0;
        q    <= num;
        d    <= den;
        left <= TW'(CYCLES);
        busy <= 1'b1;
      end else if (busy) begin
        rem  <= rem_next;
        q    <= q_next;
        left <= left - 1'b1;
        if (left == TW'(1)) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end

  assign quo = q;
endmodule
