.SUBCKT BADBULK Y A VDD VSS
MN1 Y A VSS VDD sg13_hv_nmos W=1.0u L=0.45u ng=1 m=1
.ENDS
