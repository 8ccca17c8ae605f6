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
