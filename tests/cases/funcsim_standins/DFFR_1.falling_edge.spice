* Deliberate test bug: a stand-in for the extracted DFFR_1 that is the wrong cell.
* The built DFFR_1 (renamed DFFR_1_real by the test) behind an inverter on CLK: a flip-flop that
* takes D on the falling clock edge.  The functional proof must fail on it.
.subckt standin_inv Y A VDD VSS
XN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
XP Y A VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends
.subckt DFFR_1_ext Q CLK D RESET_B VDD VSS
XI ckn CLK VDD VSS standin_inv
XF Q ckn D RESET_B VDD VSS DFFR_1_real
.ends
