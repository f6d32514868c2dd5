`timescale 1ps/1ps
// Sequential restoring divider, one quotient bit a clock.
module kokinj_divider #(
  parameter int NW = 32,                // numerator and quotient width
  parameter int DW = 16                 // denominator width
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          start,
  input  logic [NW-1:0] num,
  input  logic [DW-1:0] rem0,           // remainder's start: 0, or the numerator's bits above NW
  input  logic [DW-1:0] den,
  output logic          busy,
  output logic          done,           // one clock, with quo valid
  output logic [NW-1:0] quo
);
  localparam int TW = $clog2(NW + 1);

  logic [DW-1:0] rem;
  logic [DW:0]   shifted;
  logic [NW-1:0] q;
  logic [DW-1:0] d;
  logic [TW-1:0] left;
  logic          fits;

  // one step: the next numerator bit into the remainder, the denominator out where it fits
  assign shifted = {rem, q[NW-1]};
  assign fits    = shifted >= {1'b0, d};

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
        rem  <= rem0;
        q    <= num;
        d    <= den;
        left <= TW'(NW);
        busy <= 1'b1;
      end else if (busy) begin
        rem  <= DW'(fits ? shifted - {1'b0, d} : shifted);
        q    <= {q[NW-2:0], fits};
        left <= left - 1'b1;
        if (left == TW'(1)) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end

  assign quo = q;
endmodule
