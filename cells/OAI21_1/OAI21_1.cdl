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
