* PRAWL FILL_1: Filler, one site, no devices
* Sizes chosen by simulation: python -m prawl.sizing (reports/sizing.md).
.SUBCKT FILL_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
