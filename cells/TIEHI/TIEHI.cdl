* PRAWL TIEHI: Tie high: diode-connected MN1 pulls NL low, MP1 drives L_HI, MN2 holds NL from L_HI; no gate on a rail
* Sizes chosen by simulation: python -m prawl.sizing (reports/sizing.md).
.SUBCKT TIEHI L_HI VDD VSS
*.PININFO L_HI:O VDD:B VSS:B
MN1 NL NL VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MN2 NL L_HI VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP1 L_HI NL VDD VDD sg13_hv_pmos W=0.94u L=0.40u ng=1 m=1
.ENDS
