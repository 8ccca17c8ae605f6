// Three-register pipeline for the TIMBER Liberty model (tests/test_timber_sta.py):
// r1 (DFFR_1) -> 12 x BUF_2 -> r2 (TBFF2_1, taps from DCKGEN2C2_1) -> 4 x BUF_2 -> r3 (DFFR_1).
module timber_pipe (clk, en, s1, s2, rb, din, dout, so1, so2, err);
  input clk, en, s1, s2, rb, din;
  output dout, so1, so2, err;
  wire q1, q2, dck1, dck2;
  wire [12:0] a;
  wire [4:0] b;
  DFFR_1 r1 (.CLK(clk), .D(din), .RESET_B(rb), .Q(a[0]));
  BUF_2 ua0 (.A(a[0]), .X(a[1]));
  BUF_2 ua1 (.A(a[1]), .X(a[2]));
  BUF_2 ua2 (.A(a[2]), .X(a[3]));
  BUF_2 ua3 (.A(a[3]), .X(a[4]));
  BUF_2 ua4 (.A(a[4]), .X(a[5]));
  BUF_2 ua5 (.A(a[5]), .X(a[6]));
  BUF_2 ua6 (.A(a[6]), .X(a[7]));
  BUF_2 ua7 (.A(a[7]), .X(a[8]));
  BUF_2 ua8 (.A(a[8]), .X(a[9]));
  BUF_2 ua9 (.A(a[9]), .X(a[10]));
  BUF_2 ua10 (.A(a[10]), .X(a[11]));
  BUF_2 ua11 (.A(a[11]), .X(a[12]));
  DCKGEN2C2_1 gen (.CLK(clk), .EN(en), .DCK1(dck1), .DCK2(dck2));
  TBFF2_1 r2 (.CLK(clk), .D(a[12]), .DCK1(dck1), .DCK2(dck2), .S1(s1), .S2(s2), .RESET_B(rb),
              .Q(b[0]), .SO1(so1), .SO2(so2), .ERR(err));
  BUF_2 ub0 (.A(b[0]), .X(b[1]));
  BUF_2 ub1 (.A(b[1]), .X(b[2]));
  BUF_2 ub2 (.A(b[2]), .X(b[3]));
  BUF_2 ub3 (.A(b[3]), .X(b[4]));
  DFFR_1 r3 (.CLK(clk), .D(b[4]), .RESET_B(rb), .Q(dout));
endmodule
