* PRAWL INV_4: Inverter
* Sizes chosen by simulation: python -m prawl.sizing (reports/sizing.md).
.SUBCKT INV_4 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1_0 Y A VSS VSS sg13_hv_nmos W=1.00u L=0.45u ng=1 m=1
MN1_1 Y A VSS VSS sg13_hv_nmos W=1.00u L=0.45u ng=1 m=1
MN1_2 Y A VSS VSS sg13_hv_nmos W=1.00u L=0.45u ng=1 m=1
MP1_0 Y A VDD VDD sg13_hv_pmos W=1.25u L=0.40u ng=1 m=1
MP1_1 Y A VDD VDD sg13_hv_pmos W=1.25u L=0.40u ng=1 m=1
MP1_2 Y A VDD VDD sg13_hv_pmos W=1.25u L=0.40u ng=1 m=1
.ENDS
