// Small test design for mapping onto PRAWL (written for the tests).
module counter (input clk, input rst_n, input en, input sel, input [3:0] d, output [3:0] q, output par);
  reg [3:0] r;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) r <= 4'd0;
    else if (en) r <= sel ? d : r + 4'd1;
  assign q = r;
  assign par = ^r;
endmodule
