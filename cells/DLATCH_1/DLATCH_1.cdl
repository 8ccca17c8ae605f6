* PRAWL DLATCH_1: positive-level D latch (transparent while GATE high).
* Transmission-gate input, clocked feedback, buffered output. 14 T.
.SUBCKT DLATCH_1 Q D GATE VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
MN1 GB GATE VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP1 GB GATE VDD VDD sg13_hv_pmos W=0.60u L=0.40u ng=1 m=1
MN2 G GB VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP2 G GB VDD VDD sg13_hv_pmos W=0.60u L=0.40u ng=1 m=1
* input gate: LA = D while GATE high
MN3 LA G D VSS sg13_hv_nmos W=0.50u L=0.45u ng=1 m=1
MP3 LA GB D VDD sg13_hv_pmos W=0.70u L=0.40u ng=1 m=1
MN4 LB LA VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP4 LB LA VDD VDD sg13_hv_pmos W=0.60u L=0.40u ng=1 m=1
* feedback, on while GATE low
MN5 LA GB N5 VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MN6 N5 LB VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP5 LA G P5 VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MP6 P5 LB VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
* output Q = !LB = LA
MN7 Q LB VSS VSS sg13_hv_nmos W=0.60u L=0.45u ng=1 m=1
MP7 Q LB VDD VDD sg13_hv_pmos W=1.00u L=0.40u ng=1 m=1
.ENDS
