`timescale 1ps/1ps
// The Gray-coded div_clk count brought into the reference domain.
module kokinj_gray_sync #(
  parameter int CW = 20
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic [CW-1:0] gray_in,
  output logic [CW-1:0] count_bin
);
  logic [CW-1:0] meta;
  logic [CW-1:0] gray_s;
  logic [CW-1:0] bin_next;

  for (genvar i = 0; i < CW; i++) begin : g_bin
    assign bin_next[i] = ^gray_s[CW-1:i];
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta      <= '0;
      gray_s    <= '0;
      count_bin <= '0;
    end else begin
      meta      <= gray_in;
      gray_s    <= meta;
      count_bin <= bin_next;
    end
endmodule
