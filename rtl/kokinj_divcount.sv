`timescale 1ps/1ps
// Free-running count of div_clk edges, published in Gray code.
module kokinj_divcount #(
  parameter int CW = 20                 // 2^20 edges: the longest count window (4095 x 128
                                        // reference cycles) at up to twice the nominal rate
) (
  input  logic          div_clk,
  input  logic          rst_n,          // asynchronous, released through this domain's synchroniser
  output logic [CW-1:0] count_gray
);
  logic          rst_n_div;
  logic [CW-1:0] count_bin;
  logic [CW-1:0] count_next;

  kokinj_reset_sync u_reset_sync (.clk(div_clk), .rst_n(rst_n), .rst_n_sync(rst_n_div));

  assign count_next = count_bin + 1'b1;

  always_ff @(posedge div_clk or negedge rst_n_div)
    if (!rst_n_div) begin
      count_bin  <= '0;
      count_gray <= '0;
    end else begin
      count_bin  <= count_next;
      count_gray <= count_next ^ (count_next >> 1);
    end
endmodule
