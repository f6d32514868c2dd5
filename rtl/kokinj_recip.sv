`timescale 1ps/1ps
// Reciprocal floor(2^K / den) by restoring division, one quotient bit a clock.
module kokinj_recip #(
  parameter int K  = 27,                // numerator 2^K
  parameter int DW = 16,                // denominator width
  parameter int QW = 19                 // quotient width; den > 2^(K - QW)
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          start,
  input  logic [DW-1:0] den,
  output logic          done,           // one clock, with quo valid; quo holds until a start
  output logic [QW-1:0] quo
);
  localparam int TW = $clog2(QW + 1);
  // 2^K split at the quotient's width: the remainder's start, and the bits still to shift in
  localparam int            HI    = (K >= QW) ? K - QW : 0;
  localparam int            LO    = (K < QW) ? K : 0;
  localparam logic [DW-1:0] REM_0 = (K >= QW) ? DW'(1) << HI : '0;
  localparam logic [QW-1:0] NUM_0 = (K < QW) ? QW'(1) << LO : '0;

  logic [DW-1:0] rem;
  logic [DW:0]   shifted;
  logic [QW-1:0] q;
  logic [DW-1:0] d;
  logic [TW-1:0] left;
  logic          busy, fits;

  assign shifted = {rem, q[QW-1]};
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
        rem  <= REM_0;
        q    <= NUM_0;
        d    <= den;
        left <= TW'(QW);
        busy <= 1'b1;
      end else if (busy) begin
        rem  <= DW'(fits ? shifted - {1'b0, d} : shifted);
        q    <= {q[QW-2:0], fits};
        left <= left - 1'b1;
        if (left == TW'(1)) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end

  assign quo = q;
endmodule
