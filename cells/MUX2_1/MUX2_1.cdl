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
