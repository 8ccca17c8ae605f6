// PRAWL every-cell block: a small clocked datapath (LFSR, accumulator, counter, output mux,
// parity) that synthesis maps onto the PRAWL row cells, plus a hand-instantiated chain of every
// combinational cell, a latch bank, tie cells and a TIMBER pipeline slice (both generator kinds,
// the three elements, the relay OR; dont_use cells, so instantiated), kept with (* keep *) so that
// each cell appears in the routed block even where synthesis would not pick it.  CTS adds
// CLKBUF_4; the flow adds TAP, FILL_4 and FILL_1.
module prawl_allcells (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       load,
    input  wire [1:0] sel,
    input  wire [7:0] din,
    output reg  [7:0] dout,
    output reg        parity,
    output wire [3:0] lat_q,
    output wire       chain_q,
    output wire [3:0] tb_q,
    output reg        tb_err
);
    reg [15:0] lfsr;
    reg [11:0] acc;
    reg [5:0]  cnt;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            lfsr <= 16'h0001;
            acc <= 12'd0;
            cnt <= 6'd0;
            dout <= 8'd0;
            parity <= 1'b0;
        end else begin
            lfsr <= load ? {din, din ^ 8'ha5}
                         : {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            acc <= acc + {4'd0, lfsr[7:0] ^ din} + {6'd0, cnt};
            cnt <= (cnt == 6'd47) ? 6'd0 : cnt + 6'd1;
            case (sel)
                2'd0: dout <= acc[11:4];
                2'd1: dout <= lfsr[15:8];
                2'd2: dout <= acc[7:0] & lfsr[7:0];
                default: dout <= ~(acc[7:0] | din);
            endcase
            parity <= ^{acc, lfsr, cnt};
        end

    // latch bank: transparent while clk is low (GATE = !clk), closes on the rising edge
    wire clk_n;
    (* keep *) INV_2 u_clkinv (.A(clk), .Y(clk_n));
    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : lat
            (* keep *) DLATCH_1 u (.D(acc[i] ^ lfsr[i + 4]), .GATE(clk_n), .Q(lat_q[i]));
        end
    endgenerate

    // one of every combinational row cell in a chain from the registers back into a register
    wire hi, lo, n1, n2, n4, b2, cb, na, no, ao, oa, mx, xo;
    (* keep *) TIEHI    u_tiehi (.L_HI(hi));
    (* keep *) TIELO    u_tielo (.L_LO(lo));
    (* keep *) INV_1    u_inv1  (.A(lfsr[0]), .Y(n1));
    (* keep *) INV_2    u_inv2  (.A(n1), .Y(n2));
    (* keep *) INV_4    u_inv4  (.A(n2), .Y(n4));
    (* keep *) BUF_2    u_buf2  (.A(n4), .X(b2));
    (* keep *) CLKBUF_4 u_ckbuf (.A(b2), .X(cb));
    (* keep *) NAND2_1  u_nand2 (.A(cb), .B(acc[0]), .Y(na));
    (* keep *) NOR2_1   u_nor2  (.A(na), .B(cnt[0]), .Y(no));
    (* keep *) AOI21_1  u_aoi21 (.A1(no), .A2(acc[1]), .B1(lfsr[1]), .Y(ao));
    (* keep *) OAI21_1  u_oai21 (.A1(ao), .A2(acc[2]), .B1(hi), .Y(oa));
    (* keep *) MUX2_1   u_mux2  (.A0(oa), .A1(lo), .S(sel[0]), .X(mx));
    (* keep *) XOR2_1   u_xor2  (.A(mx), .B(cnt[1]), .X(xo));
    (* keep *) DFFR_1   u_dffr  (.D(xo), .CLK(clk), .RESET_B(hi), .Q(chain_q));

    // TIMBER slice: acc -> TBFF2_1 -> TBFF3_1 -> TBLAT_1 and a second TBFF2_1; one group per
    // generator (c about 2 ns: C2, 4 ns: C4).  The first element's select outputs relay into
    // the second (through RELAYOR2_1 with a second source); the flags change on the falling
    // CLK edge and hold for one cycle, so they are ORed into a register.
    wire g2d1, g2d2, g3d1, g3d2, g3d3, h2d1, h2d2, h3d1, h3d3;
    wire so1a, so2a, erra, so1b, so2b, errc, so1d, so2d, errd, rel1;
    (* keep *) DCKGEN2C2_1 u_gen2 (.CLK(clk), .EN(hi), .DCK1(g2d1), .DCK2(g2d2));
    (* keep *) DCKGEN3C2_1 u_gen3 (.CLK(clk), .EN(hi), .DCK1(g3d1), .DCK2(g3d2), .DCK3(g3d3));
    (* keep *) TBFF2_1 u_tb2 (.CLK(clk), .D(acc[3]), .DCK1(g2d1), .DCK2(g2d2), .S1(lo), .S2(lo),
                              .RESET_B(rst_n), .Q(tb_q[0]), .SO1(so1a), .SO2(so2a), .ERR(erra));
    (* keep *) RELAYOR2_1 u_rel (.A(so1a), .B(lfsr[2]), .Y(rel1));
    (* keep *) TBFF3_1 u_tb3 (.CLK(clk), .D(tb_q[0]), .DCK1(g3d1), .DCK2(g3d2), .DCK3(g3d3),
                              .S1(rel1), .S2(so2a), .RESET_B(rst_n), .Q(tb_q[1]), .SO1(so1b), .SO2(so2b));
    (* keep *) DCKGEN3C4_1 u_gen3c4 (.CLK(clk), .EN(hi), .DCK1(h3d1), .DCK2(), .DCK3(h3d3));
    (* keep *) TBLAT_1 u_tbl (.CLK(clk), .D(tb_q[1]), .DCK1(h3d1), .DCK3(h3d3), .EN(hi),
                              .RESET_B(rst_n), .Q(tb_q[2]), .ERR(errc));
    (* keep *) DCKGEN2C4_1 u_gen2c4 (.CLK(clk), .EN(hi), .DCK1(h2d1), .DCK2(h2d2));
    (* keep *) TBFF2_1 u_tb2d (.CLK(clk), .D(acc[4]), .DCK1(h2d1), .DCK2(h2d2), .S1(lo), .S2(lo),
                               .RESET_B(rst_n), .Q(tb_q[3]), .SO1(so1d), .SO2(so2d), .ERR(errd));
    always @(posedge clk or negedge rst_n)
        if (!rst_n) tb_err <= 1'b0;
        else tb_err <= erra | so2b | errc | so1b | errd | so1d | so2d;
endmodule
