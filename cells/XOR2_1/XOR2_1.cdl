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
