* PRAWL TBLAT_1: TIMBER latch, continuous borrowing over the checking period c = TB + ED.
* Q path (the "slave" of the paper): latch LA transparent until DCK3 (end of c) feeding latch LB
* transparent while CLK high, so Q follows D from the rising CLK edge to DCK3.
* Master LC transparent until DCK1 (end of the TB interval). Error: transition detector MTD*
* (LC data vs LA delayed data, window CLK & DCK3 & EN) sets the set-dominant error latch MEL*
* (reset while CLK & !DCK3), read out on the falling CLK edge; ERR holds for one cycle.
* EN=0: LA is clocked by CLK: plain master-slave flip-flop, no error. RESET_B clears Q, LA, LC.
.SUBCKT TBLAT_1 Q ERR CLK D DCK1 DCK3 EN RESET_B VDD VSS
*.PININFO CLK:I D:I DCK1:I DCK3:I EN:I RESET_B:I Q:O ERR:O VDD:B VSS:B
* clock buffers (sized for the wiring of the laid-out cell: CLKB and CK run its whole width)
MN1 CLKB CLK VSS VSS sg13_hv_nmos W=1.00u L=0.45u ng=1 m=1
MP1 CLKB CLK VDD VDD sg13_hv_pmos W=1.60u L=0.40u ng=1 m=1
MN2 CK CLKB VSS VSS sg13_hv_nmos W=0.70u L=0.45u ng=1 m=1
MP2 CK CLKB VDD VDD sg13_hv_pmos W=1.20u L=0.40u ng=1 m=1
MN3 ENB EN VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP3 ENB EN VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
* LA clock: LAB = !(EN & DCK3 | ENB & CLK), LACK = !LAB; PG = NAND(CLK, !DCK3) for the error reset
MN4 LAB EN N4 VSS sg13_hv_nmos W=0.50u L=0.45u ng=1 m=1
MN5 N4 DCK3 VSS VSS sg13_hv_nmos W=0.50u L=0.45u ng=1 m=1
MN6 LAB ENB N6 VSS sg13_hv_nmos W=0.50u L=0.45u ng=1 m=1
MN7 N6 CLK VSS VSS sg13_hv_nmos W=0.50u L=0.45u ng=1 m=1
MP4 P4 EN VDD VDD sg13_hv_pmos W=0.80u L=0.40u ng=1 m=1
MP5 P4 DCK3 VDD VDD sg13_hv_pmos W=0.80u L=0.40u ng=1 m=1
MP6 LAB ENB P4 VDD sg13_hv_pmos W=0.80u L=0.40u ng=1 m=1
MP7 LAB CLK P4 VDD sg13_hv_pmos W=0.80u L=0.40u ng=1 m=1
MN8 LACK LAB VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP8 LACK LAB VDD VDD sg13_hv_pmos W=0.60u L=0.40u ng=1 m=1
MN9 DK1B DCK1 VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP9 DK1B DCK1 VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
* DK1 = !DK1B drives LC's p-side (DCK1 itself did: its slow shared edge turned the p-gate off
* 0.2 ns before DK1B turned the n-gate off, so at ss 125 C falling data still entered LC when
* rising data no longer did; with DK1 the two polarities close within 0.1 ns)
MN29 DK1 DK1B VSS VSS sg13_hv_nmos W=0.70u L=0.45u ng=1 m=1
MP29 DK1 DK1B VDD VDD sg13_hv_pmos W=1.00u L=0.40u ng=1 m=1
MN10 DK3B DCK3 VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP10 DK3B DCK3 VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MN11 PG CLK N11 VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MN12 N11 DK3B VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP11 PG CLK VDD VDD sg13_hv_pmos W=0.35u L=0.40u ng=1 m=1
MP12 PG DK3B VDD VDD sg13_hv_pmos W=0.35u L=0.40u ng=1 m=1
* LA: transparent while LACK low; AA = D, BA = NAND(AA, RESET_B)
MN13 AA LAB D VSS sg13_hv_nmos W=0.50u L=0.45u ng=1 m=1
MP13 AA LACK D VDD sg13_hv_pmos W=0.70u L=0.40u ng=1 m=1
MN14 BA AA N14 VSS sg13_hv_nmos W=0.60u L=0.45u ng=1 m=1
MN15 N14 RESET_B VSS VSS sg13_hv_nmos W=0.60u L=0.45u ng=1 m=1
MP14 BA AA VDD VDD sg13_hv_pmos W=0.80u L=0.40u ng=1 m=1
MP15 BA RESET_B VDD VDD sg13_hv_pmos W=0.80u L=0.40u ng=1 m=1
MN16 AA LACK N16 VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MN17 N16 BA VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP16 AA LAB P16 VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MP17 P16 BA VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
* LB: transparent while CLK high; SS = BA
MN18 SS CK BA VSS sg13_hv_nmos W=0.50u L=0.45u ng=1 m=1
MP18 SS CLKB BA VDD sg13_hv_pmos W=0.70u L=0.40u ng=1 m=1
MN19 ST SS VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP19 ST SS VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MP20 SS CK P20 VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MP21 P20 ST VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MP22 P20 RESET_B VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MN20 SS CLKB N20 VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MN21 N20 ST N21 VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MN22 N21 RESET_B VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MN23 Q SS VSS VSS sg13_hv_nmos W=0.80u L=0.45u ng=1 m=1
MP23 Q SS VDD VDD sg13_hv_pmos W=1.40u L=0.40u ng=1 m=1
* LC (master): transparent while DCK1 low; AC = D, BC = NAND(AC, RESET_B)
MN24 AC DK1B D VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP24 AC DK1 D VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MN25 BC AC N25 VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MN26 N25 RESET_B VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP25 BC AC VDD VDD sg13_hv_pmos W=0.35u L=0.40u ng=1 m=1
MP26 BC RESET_B VDD VDD sg13_hv_pmos W=0.35u L=0.40u ng=1 m=1
MN27 AC DK1 N27 VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MN28 N27 BC VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP27 AC DK1B P27 VDD sg13_hv_pmos W=0.35u L=0.40u ng=1 m=1
MP28 P27 BC VDD VDD sg13_hv_pmos W=0.35u L=0.40u ng=1 m=1
* transition detector: pulls ESET low while CLK & DCK3 & EN & (LC != LA)
* (W 0.7: with W 0.35 the extracted cell at ss 125 C pulled ESET down in 1.5 ns, later than
* the falling CLK edge when the window opens at a late tap)
MTD1 ESET BC TDA VSS sg13_hv_nmos W=0.70u L=0.45u ng=1 m=1
MTD2 TDA AA TDX VSS sg13_hv_nmos W=0.70u L=0.45u ng=1 m=1
MTD3 ESET AC TDB VSS sg13_hv_nmos W=0.70u L=0.45u ng=1 m=1
MTD4 TDB BA TDX VSS sg13_hv_nmos W=0.70u L=0.45u ng=1 m=1
MTD5 TDX DCK3 TDF VSS sg13_hv_nmos W=0.70u L=0.45u ng=1 m=1
MTD6 TDF CK TDE VSS sg13_hv_nmos W=0.70u L=0.45u ng=1 m=1
MTD7 TDE EN VSS VSS sg13_hv_nmos W=0.70u L=0.45u ng=1 m=1
* set-dominant error latch: ESET reset high while PG low (CLK & !DCK3); weak keeper;
* E1 inverter n 0.7 / p 1.0: with 0.35 / 0.35 it lost to the output latch's keeper through the
* opening pass gate at ss 125 C and stuck mid-rail
MEL1 ESET PG VDD VDD sg13_hv_pmos W=1.00u L=0.40u ng=1 m=1
MEL2 E1 ESET VSS VSS sg13_hv_nmos W=0.70u L=0.45u ng=1 m=1
MEL3 E1 ESET VDD VDD sg13_hv_pmos W=1.00u L=0.40u ng=1 m=1
MEL4 ESET E1 VSS VSS sg13_hv_nmos W=0.35u L=1.00u ng=1 m=1
MEL5 ESET E1 VDD VDD sg13_hv_pmos W=0.35u L=1.00u ng=1 m=1
* output latch, transparent while CLK low
MOL1 O1 CLKB E1 VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MOL2 O1 CK E1 VDD sg13_hv_pmos W=0.35u L=0.40u ng=1 m=1
MOL3 O1B O1 VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MOL4 O1B O1 VDD VDD sg13_hv_pmos W=0.35u L=0.40u ng=1 m=1
MOL5 O1 O1B VSS VSS sg13_hv_nmos W=0.35u L=1.00u ng=1 m=1
MOL6 O1 O1B VDD VDD sg13_hv_pmos W=0.35u L=1.00u ng=1 m=1
MOL7 ERR O1B VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MOL8 ERR O1B VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
.ENDS
