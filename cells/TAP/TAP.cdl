* PRAWL TAP: Well and substrate tap, no devices
* Sizes chosen by simulation: python -m prawl.sizing (reports/sizing.md).
.SUBCKT TAP VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
