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
