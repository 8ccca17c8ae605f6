// A short path into a TIMBER flip-flop in a full group (tests/test_timber_sta.py): DCKGEN2C2_1
// drives the taps of r and of seven more TBFF2_1 (g0..g6, [group] n = 8 in timber/params.toml);
// din reaches r/D directly, its earliest arrival set in hold.sdc.
module timber_hold (clk, en, s1, s2, rb, din, q, so1, so2, err);
  input clk, en, s1, s2, rb, din;
  output q, so1, so2, err;
  wire dck1, dck2;
  wire [6:0] gq, gso1, gso2, gerr;
  DCKGEN2C2_1 gen (.CLK(clk), .EN(en), .DCK1(dck1), .DCK2(dck2));
  TBFF2_1 r (.CLK(clk), .D(din), .DCK1(dck1), .DCK2(dck2), .S1(s1), .S2(s2), .RESET_B(rb),
             .Q(q), .SO1(so1), .SO2(so2), .ERR(err));
  TBFF2_1 g0 (.CLK(clk), .D(1'b0), .DCK1(dck1), .DCK2(dck2), .S1(s1), .S2(s2), .RESET_B(rb),
              .Q(gq[0]), .SO1(gso1[0]), .SO2(gso2[0]), .ERR(gerr[0]));
  TBFF2_1 g1 (.CLK(clk), .D(1'b0), .DCK1(dck1), .DCK2(dck2), .S1(s1), .S2(s2), .RESET_B(rb),
              .Q(gq[1]), .SO1(gso1[1]), .SO2(gso2[1]), .ERR(gerr[1]));
  TBFF2_1 g2 (.CLK(clk), .D(1'b0), .DCK1(dck1), .DCK2(dck2), .S1(s1), .S2(s2), .RESET_B(rb),
              .Q(gq[2]), .SO1(gso1[2]), .SO2(gso2[2]), .ERR(gerr[2]));
  TBFF2_1 g3 (.CLK(clk), .D(1'b0), .DCK1(dck1), .DCK2(dck2), .S1(s1), .S2(s2), .RESET_B(rb),
              .Q(gq[3]), .SO1(gso1[3]), .SO2(gso2[3]), .ERR(gerr[3]));
  TBFF2_1 g4 (.CLK(clk), .D(1'b0), .DCK1(dck1), .DCK2(dck2), .S1(s1), .S2(s2), .RESET_B(rb),
              .Q(gq[4]), .SO1(gso1[4]), .SO2(gso2[4]), .ERR(gerr[4]));
  TBFF2_1 g5 (.CLK(clk), .D(1'b0), .DCK1(dck1), .DCK2(dck2), .S1(s1), .S2(s2), .RESET_B(rb),
              .Q(gq[5]), .SO1(gso1[5]), .SO2(gso2[5]), .ERR(gerr[5]));
  TBFF2_1 g6 (.CLK(clk), .D(1'b0), .DCK1(dck1), .DCK2(dck2), .S1(s1), .S2(s2), .RESET_B(rb),
              .Q(gq[6]), .SO1(gso1[6]), .SO2(gso2[6]), .ERR(gerr[6]));
endmodule
