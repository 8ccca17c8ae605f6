* PRAWL NOR2_1: 2-input NOR
* Sizes chosen by simulation: python -m prawl.sizing (reports/sizing.md).
.SUBCKT NOR2_1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_hv_nmos W=0.75u L=0.45u ng=1 m=1
MN2 Y B VSS VSS sg13_hv_nmos W=0.75u L=0.45u ng=1 m=1
MP1 Y A p1 VDD sg13_hv_pmos W=1.83u L=0.40u ng=1 m=1
MP2 p1 B VDD VDD sg13_hv_pmos W=1.83u L=0.40u ng=1 m=1
.ENDS
