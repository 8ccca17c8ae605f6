* PRAWL NAND2_1: 2-input NAND
* Sizes chosen by simulation: python -m prawl.sizing (reports/sizing.md).
.SUBCKT NAND2_1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1 Y A n1 VSS sg13_hv_nmos W=1.28u L=0.45u ng=1 m=1
MN2 n1 B VSS VSS sg13_hv_nmos W=1.28u L=0.45u ng=1 m=1
MP1 Y A VDD VDD sg13_hv_pmos W=0.94u L=0.40u ng=1 m=1
MP2 Y B VDD VDD sg13_hv_pmos W=0.94u L=0.40u ng=1 m=1
.ENDS
