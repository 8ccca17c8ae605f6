* PRAWL TIELO: Tie low: diode-connected MP1 pulls NH high, MN1 drives L_LO, MP2 holds NH from L_LO; no gate on a rail
* Sizes chosen by simulation: python -m prawl.sizing (reports/sizing.md).
.SUBCKT TIELO L_LO VDD VSS
*.PININFO L_LO:O VDD:B VSS:B
MP1 NH NH VDD VDD sg13_hv_pmos W=0.35u L=0.40u ng=1 m=1
MP2 NH L_LO VDD VDD sg13_hv_pmos W=0.35u L=0.40u ng=1 m=1
MN1 L_LO NH VSS VSS sg13_hv_nmos W=0.75u L=0.45u ng=1 m=1
.ENDS
