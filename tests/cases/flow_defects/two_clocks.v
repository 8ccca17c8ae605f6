// Flow case: two clock domains, each register bank on its own clock port (CLOCK_PORT="clk_a
// clk_b"); no path from one bank to the other.
module two_clocks (input clk_a, input clk_b, input rst_n, input [7:0] da, input [7:0] db,
                   output [7:0] qa, output [7:0] qb);
  reg [7:0] ra, rb;
  always @(posedge clk_a or negedge rst_n)
    if (!rst_n) ra <= 8'b0; else ra <= ra + da;
  always @(posedge clk_b or negedge rst_n)
    if (!rst_n) rb <= 8'b0; else rb <= rb ^ db;
  assign qa = ra;
  assign qb = rb;
endmodule
