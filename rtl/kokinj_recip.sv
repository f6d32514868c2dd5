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
  // 2^K split at the quotient's width: the remainder's start, and the bits still to shift in
  localparam int            HI    = (K >= QW) ? K - QW : 0;
  localparam int            LO    = (K < QW) ? K : 0;
  localparam logic [DW-1:0] REM_0 = (K >= QW) ? DW'(1) << HI : '0;
  localparam logic [QW-1:0] NUM_0 = (K < QW) ? QW'(1) << LO : '0;

  /* verilator lint_off PINCONNECTEMPTY */
  kokinj_divider #(.NW(QW), .DW(DW)) u_steps (
    .clk(clk), .rst_n(rst_n), .start(start), .num(NUM_0), .rem0(REM_0), .den(den),
    .busy(), .done(done), .quo(quo));
  /* verilator lint_on PINCONNECTEMPTY */
endmodule
