// Flow defect case: the clock input is called ck, and the run does not say CLOCK_PORT.
module clock_ck (input ck, input rst_n, input [3:0] d, output reg [3:0] q);
  always @(posedge ck or negedge rst_n)
    if (!rst_n) q <= 4'b0; else q <= d ^ q;
endmodule
