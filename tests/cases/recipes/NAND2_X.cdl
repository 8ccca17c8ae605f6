* test input: a correct NAND2 used with broken recipes
.SUBCKT NAND2_X Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1 Y A n1 VSS sg13_hv_nmos W=1.0u L=0.45u ng=1 m=1
MN2 n1 B VSS VSS sg13_hv_nmos W=1.0u L=0.45u ng=1 m=1
MP1 Y A VDD VDD sg13_hv_pmos W=0.75u L=0.40u ng=1 m=1
MP2 Y B VDD VDD sg13_hv_pmos W=0.75u L=0.40u ng=1 m=1
.ENDS
