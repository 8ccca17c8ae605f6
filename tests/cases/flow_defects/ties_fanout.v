// Flow defect case: outputs tied to constants and passed through, 32 flip-flops whose reset is
// tied inactive (a constant on 32 pins) and 32 whose reset comes from one port (fanout 32).
module ties_fanout (input clk, input rst_n, input [31:0] d, input pass_in,
                    output zero, output one, output pass_out, output [31:0] qa, output [31:0] qb);
  assign zero = 1'b0;
  assign one = 1'b1;
  assign pass_out = pass_in;
  reg [31:0] ra, rb;
  always @(posedge clk) ra <= d;                    // no reset: DFFR_1 with RESET_B tied high
  always @(posedge clk or negedge rst_n)
    if (!rst_n) rb <= 32'b0; else rb <= d ^ rb;
  assign qa = ra;
  assign qb = rb;
endmodule
