* PRAWL RELAYOR2_1: error-relay OR. The select code is a thermometer code, so the largest of the
* fan-in TIMBER elements' select outputs is their bitwise OR: one RELAYOR2_1 per select bit
* (cascade for more than two fan-ins). Y = A | B. 6 T, minimum size: it switches only on errors.
.SUBCKT RELAYOR2_1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1 YB A VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MN2 YB B VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP1 YB A P1 VDD sg13_hv_pmos W=0.70u L=0.40u ng=1 m=1
MP2 P1 B VDD VDD sg13_hv_pmos W=0.70u L=0.40u ng=1 m=1
MN3 Y YB VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP3 Y YB VDD VDD sg13_hv_pmos W=0.70u L=0.40u ng=1 m=1
.ENDS
