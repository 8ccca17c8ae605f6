* PRAWL AOI21_1: AND-OR-invert, Y = !(A1&A2 | B1)
* Sizes chosen by simulation: python -m prawl.sizing (reports/sizing.md).
.SUBCKT AOI21_1 Y A1 A2 B1 VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MN1 Y A1 n1 VSS sg13_hv_nmos W=1.28u L=0.45u ng=1 m=1
MN2 n1 A2 VSS VSS sg13_hv_nmos W=1.28u L=0.45u ng=1 m=1
MN3 Y B1 VSS VSS sg13_hv_nmos W=0.75u L=0.45u ng=1 m=1
MP1 p1 A1 VDD VDD sg13_hv_pmos W=1.83u L=0.40u ng=1 m=1
MP2 p1 A2 VDD VDD sg13_hv_pmos W=1.83u L=0.40u ng=1 m=1
MP3 Y B1 p1 VDD sg13_hv_pmos W=1.83u L=0.40u ng=1 m=1
.ENDS

* PRAWL BUF_2: Buffer, X = A
* Sizes chosen by simulation: python -m prawl.sizing (reports/sizing.md).
.SUBCKT BUF_2 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN1 XB A VSS VSS sg13_hv_nmos W=0.56u L=0.45u ng=1 m=1
MP1 XB A VDD VDD sg13_hv_pmos W=0.71u L=0.40u ng=1 m=1
MN2_0 X XB VSS VSS sg13_hv_nmos W=0.75u L=0.45u ng=1 m=1
MN2_1 X XB VSS VSS sg13_hv_nmos W=0.75u L=0.45u ng=1 m=1
MP2_0 X XB VDD VDD sg13_hv_pmos W=0.94u L=0.40u ng=1 m=1
MP2_1 X XB VDD VDD sg13_hv_pmos W=0.94u L=0.40u ng=1 m=1
.ENDS

* PRAWL CLKBUF_4: Clock buffer with balanced rise/fall, X = A
* Sizes chosen by simulation: python -m prawl.sizing (reports/sizing.md).
.SUBCKT CLKBUF_4 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN1_0 XB A VSS VSS sg13_hv_nmos W=0.57u L=0.45u ng=1 m=1
MN1_1 XB A VSS VSS sg13_hv_nmos W=0.57u L=0.45u ng=1 m=1
MP1_0 XB A VDD VDD sg13_hv_pmos W=1.51u L=0.40u ng=1 m=1
MP1_1 XB A VDD VDD sg13_hv_pmos W=1.51u L=0.40u ng=1 m=1
MN2_0 X XB VSS VSS sg13_hv_nmos W=0.75u L=0.45u ng=1 m=1
MN2_1 X XB VSS VSS sg13_hv_nmos W=0.75u L=0.45u ng=1 m=1
MN2_2 X XB VSS VSS sg13_hv_nmos W=0.75u L=0.45u ng=1 m=1
MN2_3 X XB VSS VSS sg13_hv_nmos W=0.75u L=0.45u ng=1 m=1
MP2_0 X XB VDD VDD sg13_hv_pmos W=2.01u L=0.40u ng=1 m=1
MP2_1 X XB VDD VDD sg13_hv_pmos W=2.01u L=0.40u ng=1 m=1
MP2_2 X XB VDD VDD sg13_hv_pmos W=2.01u L=0.40u ng=1 m=1
MP2_3 X XB VDD VDD sg13_hv_pmos W=2.01u L=0.40u ng=1 m=1
.ENDS

* PRAWL DFFR_1: positive-edge D flip-flop, active-low asynchronous reset (Q=0).
* Transmission-gate master-slave, clocked feedback; reset through NAND in both loops.
* 26 T. Also the reference for the TIMBER power and clk-to-Q ratios.
.SUBCKT DFFR_1 Q CLK D RESET_B VDD VSS
*.PININFO CLK:I D:I RESET_B:I Q:O VDD:B VSS:B
* clock: CKB = !CLK, CK = CLK
MN1 CKB CLK VSS VSS sg13_hv_nmos W=0.50u L=0.45u ng=1 m=1
MP1 CKB CLK VDD VDD sg13_hv_pmos W=0.80u L=0.40u ng=1 m=1
MN2 CK CKB VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP2 CK CKB VDD VDD sg13_hv_pmos W=0.60u L=0.40u ng=1 m=1
* master: transparent while CLK low; MA = D, MB = NAND(MA, RESET_B)
MN3 MA CKB D VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP3 MA CK D VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MN4 MB MA N4 VSS sg13_hv_nmos W=0.60u L=0.45u ng=1 m=1
MN5 N4 RESET_B VSS VSS sg13_hv_nmos W=0.60u L=0.45u ng=1 m=1
MP4 MB MA VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MP5 MB RESET_B VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
* master feedback, on while CLK high
MN6 MA CK N6 VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MN7 N6 MB VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP6 MA CKB P6 VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MP7 P6 MB VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
* slave: transparent while CLK high; SS = MB
MN8 SS CK MB VSS sg13_hv_nmos W=0.50u L=0.45u ng=1 m=1
MP8 SS CKB MB VDD sg13_hv_pmos W=0.70u L=0.40u ng=1 m=1
MN9 ST SS VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP9 ST SS VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
* slave feedback SS = NAND(ST, RESET_B), on while CLK low
MP10 SS CK P10 VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MP11 P10 ST VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MP12 P10 RESET_B VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MN10 SS CKB N10 VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MN11 N10 ST N11 VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MN12 N11 RESET_B VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
* output
MN13 Q SS VSS VSS sg13_hv_nmos W=0.60u L=0.45u ng=1 m=1
MP13 Q SS VDD VDD sg13_hv_pmos W=1.00u L=0.40u ng=1 m=1
.ENDS

* PRAWL DLATCH_1: positive-level D latch (transparent while GATE high).
* Transmission-gate input, clocked feedback, buffered output. 14 T.
.SUBCKT DLATCH_1 Q D GATE VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
MN1 GB GATE VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP1 GB GATE VDD VDD sg13_hv_pmos W=0.60u L=0.40u ng=1 m=1
MN2 G GB VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP2 G GB VDD VDD sg13_hv_pmos W=0.60u L=0.40u ng=1 m=1
* input gate: LA = D while GATE high
MN3 LA G D VSS sg13_hv_nmos W=0.50u L=0.45u ng=1 m=1
MP3 LA GB D VDD sg13_hv_pmos W=0.70u L=0.40u ng=1 m=1
MN4 LB LA VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP4 LB LA VDD VDD sg13_hv_pmos W=0.60u L=0.40u ng=1 m=1
* feedback, on while GATE low
MN5 LA GB N5 VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MN6 N5 LB VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP5 LA G P5 VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MP6 P5 LB VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
* output Q = !LB = LA
MN7 Q LB VSS VSS sg13_hv_nmos W=0.60u L=0.45u ng=1 m=1
MP7 Q LB VDD VDD sg13_hv_pmos W=1.00u L=0.40u ng=1 m=1
.ENDS

* PRAWL FILL_1: Filler, one site, no devices
* Sizes chosen by simulation: python -m prawl.sizing (reports/sizing.md).
.SUBCKT FILL_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* PRAWL FILL_4: Filler, four sites, no devices
* Sizes chosen by simulation: python -m prawl.sizing (reports/sizing.md).
.SUBCKT FILL_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* PRAWL INV_1: Inverter
* Sizes chosen by simulation: python -m prawl.sizing (reports/sizing.md).
.SUBCKT INV_1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_hv_nmos W=0.75u L=0.45u ng=1 m=1
MP1 Y A VDD VDD sg13_hv_pmos W=0.94u L=0.40u ng=1 m=1
.ENDS

* PRAWL INV_2: Inverter
* Sizes chosen by simulation: python -m prawl.sizing (reports/sizing.md).
.SUBCKT INV_2 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1_0 Y A VSS VSS sg13_hv_nmos W=0.75u L=0.45u ng=1 m=1
MN1_1 Y A VSS VSS sg13_hv_nmos W=0.75u L=0.45u ng=1 m=1
MP1_0 Y A VDD VDD sg13_hv_pmos W=0.94u L=0.40u ng=1 m=1
MP1_1 Y A VDD VDD sg13_hv_pmos W=0.94u L=0.40u ng=1 m=1
.ENDS

* PRAWL INV_4: Inverter
* Sizes chosen by simulation: python -m prawl.sizing (reports/sizing.md).
.SUBCKT INV_4 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1_0 Y A VSS VSS sg13_hv_nmos W=1.00u L=0.45u ng=1 m=1
MN1_1 Y A VSS VSS sg13_hv_nmos W=1.00u L=0.45u ng=1 m=1
MN1_2 Y A VSS VSS sg13_hv_nmos W=1.00u L=0.45u ng=1 m=1
MP1_0 Y A VDD VDD sg13_hv_pmos W=1.25u L=0.40u ng=1 m=1
MP1_1 Y A VDD VDD sg13_hv_pmos W=1.25u L=0.40u ng=1 m=1
MP1_2 Y A VDD VDD sg13_hv_pmos W=1.25u L=0.40u ng=1 m=1
.ENDS

* PRAWL MUX2_1: 2:1 multiplexer, X = S ? A1 : A0 (AOI22 + output inverter)
* Sizes chosen by simulation: python -m prawl.sizing (reports/sizing.md).
.SUBCKT MUX2_1 X A0 A1 S VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
MN1 SN S VSS VSS sg13_hv_nmos W=0.38u L=0.45u ng=1 m=1
MP1 SN S VDD VDD sg13_hv_pmos W=0.47u L=0.40u ng=1 m=1
MN2 XB A0 n1 VSS sg13_hv_nmos W=0.64u L=0.45u ng=1 m=1
MN3 n1 SN VSS VSS sg13_hv_nmos W=0.64u L=0.45u ng=1 m=1
MN4 XB A1 n2 VSS sg13_hv_nmos W=0.64u L=0.45u ng=1 m=1
MN5 n2 S VSS VSS sg13_hv_nmos W=0.64u L=0.45u ng=1 m=1
MP2 p1 A0 VDD VDD sg13_hv_pmos W=0.92u L=0.40u ng=1 m=1
MP3 p1 SN VDD VDD sg13_hv_pmos W=0.92u L=0.40u ng=1 m=1
MP4 XB A1 p1 VDD sg13_hv_pmos W=0.92u L=0.40u ng=1 m=1
MP5 XB S p1 VDD sg13_hv_pmos W=0.92u L=0.40u ng=1 m=1
MN6 X XB VSS VSS sg13_hv_nmos W=0.75u L=0.45u ng=1 m=1
MP6 X XB VDD VDD sg13_hv_pmos W=0.94u L=0.40u ng=1 m=1
.ENDS

* PRAWL NAND2_1: 2-input NAND
* Sizes chosen by simulation: python -m prawl.sizing (reports/sizing.md).
.SUBCKT NAND2_1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1 Y A n1 VSS sg13_hv_nmos W=1.28u L=0.45u ng=1 m=1
MN2 n1 B VSS VSS sg13_hv_nmos W=1.28u L=0.45u ng=1 m=1
MP1 Y A VDD VDD sg13_hv_pmos W=0.94u L=0.40u ng=1 m=1
MP2 Y B VDD VDD sg13_hv_pmos W=0.94u L=0.40u ng=1 m=1
.ENDS

* PRAWL NOR2_1: 2-input NOR
* Sizes chosen by simulation: python -m prawl.sizing (reports/sizing.md).
.SUBCKT NOR2_1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_hv_nmos W=0.75u L=0.45u ng=1 m=1
MN2 Y B VSS VSS sg13_hv_nmos W=0.75u L=0.45u ng=1 m=1
MP1 Y A p1 VDD sg13_hv_pmos W=1.83u L=0.40u ng=1 m=1
MP2 p1 B VDD VDD sg13_hv_pmos W=1.83u L=0.40u ng=1 m=1
.ENDS

* PRAWL OAI21_1: OR-AND-invert, Y = !((A1|A2) & B1)
* Sizes chosen by simulation: python -m prawl.sizing (reports/sizing.md).
.SUBCKT OAI21_1 Y A1 A2 B1 VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MP1 Y A1 p1 VDD sg13_hv_pmos W=1.83u L=0.40u ng=1 m=1
MP2 p1 A2 VDD VDD sg13_hv_pmos W=1.83u L=0.40u ng=1 m=1
MP3 Y B1 VDD VDD sg13_hv_pmos W=0.94u L=0.40u ng=1 m=1
MN1 Y A1 n1 VSS sg13_hv_nmos W=1.28u L=0.45u ng=1 m=1
MN2 Y A2 n1 VSS sg13_hv_nmos W=1.28u L=0.45u ng=1 m=1
MN3 n1 B1 VSS VSS sg13_hv_nmos W=1.28u L=0.45u ng=1 m=1
.ENDS

* PRAWL TAP: Well and substrate tap, no devices
* Sizes chosen by simulation: python -m prawl.sizing (reports/sizing.md).
.SUBCKT TAP VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* PRAWL TIEHI: Tie high: diode-connected MN1 pulls NL low, MP1 drives L_HI, MN2 holds NL from L_HI; no gate on a rail
* Sizes chosen by simulation: python -m prawl.sizing (reports/sizing.md).
.SUBCKT TIEHI L_HI VDD VSS
*.PININFO L_HI:O VDD:B VSS:B
MN1 NL NL VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MN2 NL L_HI VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP1 L_HI NL VDD VDD sg13_hv_pmos W=0.94u L=0.40u ng=1 m=1
.ENDS

* PRAWL TIELO: Tie low: diode-connected MP1 pulls NH high, MN1 drives L_LO, MP2 holds NH from L_LO; no gate on a rail
* Sizes chosen by simulation: python -m prawl.sizing (reports/sizing.md).
.SUBCKT TIELO L_LO VDD VSS
*.PININFO L_LO:O VDD:B VSS:B
MP1 NH NH VDD VDD sg13_hv_pmos W=0.35u L=0.40u ng=1 m=1
MP2 NH L_LO VDD VDD sg13_hv_pmos W=0.35u L=0.40u ng=1 m=1
MN1 L_LO NH VSS VSS sg13_hv_nmos W=0.75u L=0.45u ng=1 m=1
.ENDS

* PRAWL XOR2_1: Exclusive OR (NOR2 into AOI21)
* Sizes chosen by simulation: python -m prawl.sizing (reports/sizing.md).
.SUBCKT XOR2_1 X A B VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN4 NR A VSS VSS sg13_hv_nmos W=0.38u L=0.45u ng=1 m=1
MN5 NR B VSS VSS sg13_hv_nmos W=0.38u L=0.45u ng=1 m=1
MP4 NR A p2 VDD sg13_hv_pmos W=0.92u L=0.40u ng=1 m=1
MP5 p2 B VDD VDD sg13_hv_pmos W=0.92u L=0.40u ng=1 m=1
MN1 X A n1 VSS sg13_hv_nmos W=1.28u L=0.45u ng=1 m=1
MN2 n1 B VSS VSS sg13_hv_nmos W=1.28u L=0.45u ng=1 m=1
MN3 X NR VSS VSS sg13_hv_nmos W=0.75u L=0.45u ng=1 m=1
MP1 p1 A VDD VDD sg13_hv_pmos W=1.83u L=0.40u ng=1 m=1
MP2 p1 B VDD VDD sg13_hv_pmos W=1.83u L=0.40u ng=1 m=1
MP3 X NR p1 VDD sg13_hv_pmos W=1.83u L=0.40u ng=1 m=1
.ENDS

