* PRAWL TBFF2_1: TIMBER flip-flop, discrete borrowing, checking period c = 2 intervals (TB, TB).
* Masters M0 (clock CLK) and M1 (delayed clock DCK = DCK1 or DCK2 chosen by S1), one slave fed by
* P0 (M0, while CLK & !DCK) and P1 (M1, while DCK). The group's DCKGEN holds the taps low when its EN
* is 0: then this is a plain master-slave flip-flop. RESET_B clears Q, M0 and M1.
* Error path: transition detector MTD* (M0 data vs M1 delayed data, window CLK & DCK) sets the
* set-dominant error latch MEL* (reset while CLK & !DCK), read out on the falling CLK edge.
* Select levels (thermometer S1 S2): 00 borrow interval 1, 10 borrow interval 2, 11 interval 2
* after two borrowing stages (relay overflow). Outputs hold for one cycle from the falling edge:
* SO1 = error, SO2 = error & S1 (relay); ERR = error & S2 (first error beyond k = 2 stages).
.SUBCKT TBFF2_1 Q SO1 SO2 ERR CLK D DCK1 DCK2 S1 S2 RESET_B VDD VSS
*.PININFO CLK:I D:I DCK1:I DCK2:I S1:I S2:I RESET_B:I Q:O SO1:O SO2:O ERR:O VDD:B VSS:B
* clock buffers (sized for the wiring of the laid-out cell: CLKB and CK run its whole width)
MN1 CLKB CLK VSS VSS sg13_hv_nmos W=1.00u L=0.45u ng=1 m=1
MP1 CLKB CLK VDD VDD sg13_hv_pmos W=1.60u L=0.40u ng=1 m=1
MN2 CK CLKB VSS VSS sg13_hv_nmos W=0.70u L=0.45u ng=1 m=1
MP2 CK CLKB VDD VDD sg13_hv_pmos W=1.20u L=0.40u ng=1 m=1
* delayed-clock select: XM = S1 ? DCK2 : DCK1
MN3 S1B S1 VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP3 S1B S1 VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MN7 XM S1 DCK2 VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP7 XM S1B DCK2 VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MN8 XM S1B DCK1 VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP8 XM S1 DCK1 VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
* DCKB = !XM, DCK = XM buffered
MN9 DCKB XM VSS VSS sg13_hv_nmos W=0.50u L=0.45u ng=1 m=1
MP9 DCKB XM VDD VDD sg13_hv_pmos W=0.80u L=0.40u ng=1 m=1
MN11 DCK DCKB VSS VSS sg13_hv_nmos W=0.70u L=0.45u ng=1 m=1
MP11 DCK DCKB VDD VDD sg13_hv_pmos W=1.20u L=0.40u ng=1 m=1
* P0 gate drive: PG = NAND(CLK, DCKB) (low while CLK & !DCK), NG = NOR(CLKB, XM) = !PG; NG and
* P1's n-gate are taken from XM directly, so P1 takes over while M1 is still closing (short
* transparent window: late data near the interval end reaches Q without waiting for DCK)
MN12 PG CLK N12 VSS sg13_hv_nmos W=0.60u L=0.45u ng=1 m=1
MN13 N12 DCKB VSS VSS sg13_hv_nmos W=0.60u L=0.45u ng=1 m=1
MP12 PG CLK VDD VDD sg13_hv_pmos W=0.60u L=0.40u ng=1 m=1
MP13 PG DCKB VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MP14 NG CLKB P14 VDD sg13_hv_pmos W=1.00u L=0.40u ng=1 m=1
MP15 P14 XM VDD VDD sg13_hv_pmos W=1.00u L=0.40u ng=1 m=1
MN14 NG CLKB VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MN15 NG XM VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
* M0: transparent while CLK low; A0 = D, B0 = NAND(A0, RESET_B)
MN16 A0 CLKB D VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP16 A0 CK D VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MN17 B0 A0 N17 VSS sg13_hv_nmos W=0.60u L=0.45u ng=1 m=1
MN18 N17 RESET_B VSS VSS sg13_hv_nmos W=0.60u L=0.45u ng=1 m=1
MP17 B0 A0 VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MP18 B0 RESET_B VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MN19 A0 CK N19 VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MN20 N19 B0 VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP19 A0 CLKB P19 VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MP20 P19 B0 VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
* M1: transparent while DCK low; A1 = D, B1 = NAND(A1, RESET_B)
MN21 A1 DCKB D VSS sg13_hv_nmos W=0.50u L=0.45u ng=1 m=1
MP21 A1 DCK D VDD sg13_hv_pmos W=0.70u L=0.40u ng=1 m=1
MN22 B1 A1 N22 VSS sg13_hv_nmos W=0.60u L=0.45u ng=1 m=1
MN23 N22 RESET_B VSS VSS sg13_hv_nmos W=0.60u L=0.45u ng=1 m=1
MP22 B1 A1 VDD VDD sg13_hv_pmos W=0.80u L=0.40u ng=1 m=1
MP23 B1 RESET_B VDD VDD sg13_hv_pmos W=0.80u L=0.40u ng=1 m=1
MN24 A1 DCK N24 VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MN25 N24 B1 VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP24 A1 DCKB P24 VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MP25 P24 B1 VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
* slave: P0 (B0 -> SS while CLK & !DCK), P1 (B1 -> SS while DCK; n-gate on XM)
MN26 SS NG B0 VSS sg13_hv_nmos W=0.50u L=0.45u ng=1 m=1
MP26 SS PG B0 VDD sg13_hv_pmos W=0.70u L=0.40u ng=1 m=1
MN27 SS XM B1 VSS sg13_hv_nmos W=0.60u L=0.45u ng=1 m=1
MP27 SS DCKB B1 VDD sg13_hv_pmos W=0.90u L=0.40u ng=1 m=1
MN28 ST SS VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MP28 ST SS VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
* slave feedback SS = NAND(ST, RESET_B), on while CLK low
MP29 SS CK P29 VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MP30 P29 ST VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MP31 P29 RESET_B VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MN29 SS CLKB N29 VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MN30 N29 ST N30 VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MN31 N30 RESET_B VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MN32 Q SS VSS VSS sg13_hv_nmos W=0.80u L=0.45u ng=1 m=1
MP32 Q SS VDD VDD sg13_hv_pmos W=1.40u L=0.40u ng=1 m=1
* transition detector: pulls ESET low while CLK & DCK & (M0 != M1)
* (W 0.7: with W 0.35 the extracted cell at ss 125 C pulled ESET down in 1.5 ns, later than
* the falling CLK edge when the window opens at a late tap)
MTD1 ESET B0 TDA VSS sg13_hv_nmos W=0.70u L=0.45u ng=1 m=1
MTD2 TDA A1 TDX VSS sg13_hv_nmos W=0.70u L=0.45u ng=1 m=1
MTD3 ESET A0 TDB VSS sg13_hv_nmos W=0.70u L=0.45u ng=1 m=1
MTD4 TDB B1 TDX VSS sg13_hv_nmos W=0.70u L=0.45u ng=1 m=1
MTD5 TDX DCK TDF VSS sg13_hv_nmos W=0.70u L=0.45u ng=1 m=1
MTD6 TDF CK VSS VSS sg13_hv_nmos W=0.70u L=0.45u ng=1 m=1
* set-dominant error latch, bit 1 (any error): ESET reset high while PG low (W 1.0: the reset
* window at select level 0 is only c/k long and ESET runs far in the laid-out cell); weak keeper;
* E1 inverter n 0.7 / p 1.0: with 0.35 / 0.35 it lost to the output latch's keeper through the
* opening pass gate at ss 125 C and stuck mid-rail
MEL1 ESET PG VDD VDD sg13_hv_pmos W=1.00u L=0.40u ng=1 m=1
MEL2 E1 ESET VSS VSS sg13_hv_nmos W=0.70u L=0.45u ng=1 m=1
MEL3 E1 ESET VDD VDD sg13_hv_pmos W=1.00u L=0.40u ng=1 m=1
MEL4 ESET E1 VSS VSS sg13_hv_nmos W=0.35u L=1.00u ng=1 m=1
MEL5 ESET E1 VDD VDD sg13_hv_pmos W=0.35u L=1.00u ng=1 m=1
* bit 2 (error with S1): E2SET pulled low by S1 & E1 inside the detection window CLK & DCK
* (its own stack: the detector fights one keeper only, and an S1 that rises after the
* falling CLK edge, as a relayed select does, cannot set it)
MEL6 E2SET S1 N2A VSS sg13_hv_nmos W=0.70u L=0.45u ng=1 m=1
MEL18 N2A E1 N2B VSS sg13_hv_nmos W=0.70u L=0.45u ng=1 m=1
MEL19 N2B CK N2C VSS sg13_hv_nmos W=0.70u L=0.45u ng=1 m=1
MEL20 N2C DCK VSS VSS sg13_hv_nmos W=0.70u L=0.45u ng=1 m=1
MEL7 E2SET PG VDD VDD sg13_hv_pmos W=1.00u L=0.40u ng=1 m=1
MEL8 E2 E2SET VSS VSS sg13_hv_nmos W=0.70u L=0.45u ng=1 m=1
MEL9 E2 E2SET VDD VDD sg13_hv_pmos W=1.00u L=0.40u ng=1 m=1
MEL10 E2SET E2 VSS VSS sg13_hv_nmos W=0.35u L=1.00u ng=1 m=1
MEL11 E2SET E2 VDD VDD sg13_hv_pmos W=0.35u L=1.00u ng=1 m=1
* bit 3 (error with S2): E3SET pulled low by S2 & E1 inside CLK & DCK, as bit 2
MEL12 E3SET S2 N3A VSS sg13_hv_nmos W=0.70u L=0.45u ng=1 m=1
MEL21 N3A E1 N3B VSS sg13_hv_nmos W=0.70u L=0.45u ng=1 m=1
MEL22 N3B CK N3C VSS sg13_hv_nmos W=0.70u L=0.45u ng=1 m=1
MEL23 N3C DCK VSS VSS sg13_hv_nmos W=0.70u L=0.45u ng=1 m=1
MEL13 E3SET PG VDD VDD sg13_hv_pmos W=1.00u L=0.40u ng=1 m=1
MEL14 E3 E3SET VSS VSS sg13_hv_nmos W=0.70u L=0.45u ng=1 m=1
MEL15 E3 E3SET VDD VDD sg13_hv_pmos W=1.00u L=0.40u ng=1 m=1
MEL16 E3SET E3 VSS VSS sg13_hv_nmos W=0.35u L=1.00u ng=1 m=1
MEL17 E3SET E3 VDD VDD sg13_hv_pmos W=0.35u L=1.00u ng=1 m=1
* output latches, transparent while CLK low: SOn = En held through the next CLK high phase
MOL1 O1 CLKB E1 VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MOL2 O1 CK E1 VDD sg13_hv_pmos W=0.35u L=0.40u ng=1 m=1
MOL3 O1B O1 VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MOL4 O1B O1 VDD VDD sg13_hv_pmos W=0.35u L=0.40u ng=1 m=1
MOL5 O1 O1B VSS VSS sg13_hv_nmos W=0.35u L=1.00u ng=1 m=1
MOL6 O1 O1B VDD VDD sg13_hv_pmos W=0.35u L=1.00u ng=1 m=1
MOL7 SO1 O1B VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MOL8 SO1 O1B VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MOL9 O2 CLKB E2 VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MOL10 O2 CK E2 VDD sg13_hv_pmos W=0.35u L=0.40u ng=1 m=1
MOL11 O2B O2 VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MOL12 O2B O2 VDD VDD sg13_hv_pmos W=0.35u L=0.40u ng=1 m=1
MOL13 O2 O2B VSS VSS sg13_hv_nmos W=0.35u L=1.00u ng=1 m=1
MOL14 O2 O2B VDD VDD sg13_hv_pmos W=0.35u L=1.00u ng=1 m=1
MOL15 SO2 O2B VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MOL16 SO2 O2B VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
MOL17 O3 CLKB E3 VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MOL18 O3 CK E3 VDD sg13_hv_pmos W=0.35u L=0.40u ng=1 m=1
MOL19 O3B O3 VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MOL20 O3B O3 VDD VDD sg13_hv_pmos W=0.35u L=0.40u ng=1 m=1
MOL21 O3 O3B VSS VSS sg13_hv_nmos W=0.35u L=1.00u ng=1 m=1
MOL22 O3 O3B VDD VDD sg13_hv_pmos W=0.35u L=1.00u ng=1 m=1
MOL23 ERR O3B VSS VSS sg13_hv_nmos W=0.35u L=0.45u ng=1 m=1
MOL24 ERR O3B VDD VDD sg13_hv_pmos W=0.50u L=0.40u ng=1 m=1
.ENDS
