* PRAWL FILL_4: Filler, four sites, no devices
* Sizes chosen by simulation: python -m prawl.sizing (reports/sizing.md).
.SUBCKT FILL_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
