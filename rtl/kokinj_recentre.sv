`timescale 1ps/1ps
// Re-centring trigger: the drift word's move since each entry's last trim search.
module kokinj_recentre #(
  parameter int CW = 20
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [31:0]      drift,           // D, LSB 2^-33
  input  logic [15:0]      trigger,         // RECENTRE, LSB 2^-17 (D's bits 31:16); 0: never
  input  logic [3:0]       cur_idx,
  input  logic             trim_we,         // pulse: the entry in use took a searched trim
  input  logic             drift_load,      // pulse: a start's load of D ...
  input  logic [15:0]      drift_load_hi,   // ... with these high bits
  input  logic [CW-1:0]    count,           // div_clk edge count, reference domain
  output logic             due,             // D has moved past the trigger since the entry's trim
  output logic             div_edge         // a division boundary since the last clock
);
  // REFERENCES: D's high bits where each entry's trim was found
  logic [8:0][15:0] ref_hi;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) ref_hi <= '0;
    else if (drift_load) begin
      for (int n = 0; n < 9; n++) ref_hi[n] <= drift_load_hi;
    end else if (trim_we) ref_hi[cur_idx] <= drift[31:16];

  // MOVE SINCE THE TRIM
  logic [15:0]        ref_cur;
  logic signed [16:0] moved;
  logic [16:0]        moved_mag;
  assign ref_cur   = ref_hi[cur_idx];
  assign moved     = $signed({drift[31], drift[31:16]}) - $signed({ref_cur[15], ref_cur});
  assign moved_mag = moved[16] ? 17'(-moved) : 17'(moved);
  assign due       = (trigger != '0) && (moved_mag > {1'b0, trigger});

  // DIVISION BOUNDARY: the synchronised count moved
  logic [3:0] count_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      div_edge <= 1'b0;
      count_q  <= '0;
    end else begin
      div_edge <= count[3:0] != count_q;
      count_q  <= count[3:0];
    end
endmodule
