.SUBCKT BADMODEL Y A VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos W=1.0u L=0.13u ng=1 m=1
.ENDS
