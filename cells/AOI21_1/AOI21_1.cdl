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
