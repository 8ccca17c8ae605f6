* Deliberate test bug: a stand-in for the extracted DFFR_1 that is the wrong cell.
* The built DFFR_1 (renamed DFFR_1_real by the test) with RESET_B tied to VDD inside: a
* flip-flop that never clears.  The functional proof must fail on it.
.subckt DFFR_1_ext Q CLK D RESET_B VDD VSS
XF Q CLK D VDD VDD VSS DFFR_1_real
CR RESET_B VSS 5f
.ends
