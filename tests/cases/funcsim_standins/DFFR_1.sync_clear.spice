* Deliberate test bug: a stand-in for the extracted DFFR_1 that is the wrong cell.
* The built DFFR_1 (renamed DFFR_1_real by the test) with its clear tied off and D AND RESET_B
* on its D: the clear acts only at the next rising clock edge.  The functional proof must fail on it.
.subckt standin_inv Y A VDD VSS
XN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
XP Y A VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends
.subckt DFFR_1_ext Q CLK D RESET_B VDD VSS
XN1 n D a VSS sg13_hv_nmos w=1u l=0.45u
XN2 a RESET_B VSS VSS sg13_hv_nmos w=1u l=0.45u
XP1 n D VDD VDD sg13_hv_pmos w=1u l=0.4u
XP2 n RESET_B VDD VDD sg13_hv_pmos w=1u l=0.4u
XI dr n VDD VSS standin_inv
XF Q CLK dr VDD VDD VSS DFFR_1_real
.ends
