// Flow defect case: a register-to-register path through a 24-bit adder and compare, run at a
// period with little margin at the slow corner (the routed wires decide it).
module late_path (input clk, input rst_n, input [23:0] a, input [23:0] b, output reg [23:0] s,
                  output reg gt);
  reg [23:0] ra, rb;
  wire [23:0] sum = ra + rb;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin ra <= 0; rb <= 0; s <= 0; gt <= 0; end
    else begin ra <= a; rb <= b; s <= sum; gt <= sum > ra; end
endmodule
