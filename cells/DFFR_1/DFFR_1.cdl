* PRAWL DFFR_1: positive-edge D flip-flop, active-low asynchronous reset (Q=0).
* Transmission-gate master-slave, clocked feedback; reset through NAND in both loops.
* 26 T. Also the reference for the TIMBER power and clk-to-Q ratios.
.SUBCKT DFFR_1 Q CLK D RESET_B VDD VSS
*.PININFO CLK:I D:I RESET_B:I Q:O VDD:B VSS:B
* clock: CKB = !CLK, CK = CLK
MN1 CKB CLK VSS VSS sg13_hv_nmos W=0.50u L=0.45u ng=1 m=1
MP1 CKB CLK VDD VDD sg13_hv_pmos W=0.80u L=0.40u ng=1 m=1
MN2 CK CKB VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP2 CK CKB VDD VDD sg13_hv_pmos W=0.60u L=0.40u ng=1 m=1
* master: transparent while CLK low; MA = D, MB = NAND(MA, RESET_B)
MN3 MA CKB D VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP3 MA CK D VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MN4 MB MA N4 VSS sg13_hv_nmos W=0.60u L=0.45u ng=1 m=1
MN5 N4 RESET_B VSS VSS sg13_hv_nmos W=0.60u L=0.45u ng=1 m=1
MP4 MB MA VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MP5 MB RESET_B VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
* master feedback, on while CLK high
MN6 MA CK N6 VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MN7 N6 MB VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP6 MA CKB P6 VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MP7 P6 MB VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
* slave: transparent while CLK high; SS = MB
MN8 SS CK MB VSS sg13_hv_nmos W=0.50u L=0.45u ng=1 m=1
MP8 SS CKB MB VDD sg13_hv_pmos W=0.70u L=0.40u ng=1 m=1
MN9 ST SS VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP9 ST SS VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
* slave feedback SS = NAND(ST, RESET_B), on while CLK low
MP10 SS CK P10 VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MP11 P10 ST VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MP12 P10 RESET_B VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MN10 SS CKB N10 VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MN11 N10 ST N11 VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MN12 N11 RESET_B VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
* output
MN13 Q SS VSS VSS sg13_hv_nmos W=0.60u L=0.45u ng=1 m=1
MP13 Q SS VDD VDD sg13_hv_pmos W=1.00u L=0.40u ng=1 m=1
.ENDS
