* Deliberate test bug: a stand-in for the extracted DLATCH_1 that is the wrong cell.
* The built DLATCH_1 (renamed DLATCH_1_real by the test) behind an inverter on GATE: a latch
* transparent while GATE is low.  The functional proof must fail on it.
.subckt standin_inv Y A VDD VSS
XN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
XP Y A VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends
.subckt DLATCH_1_ext Q D GATE VDD VSS
XI gn GATE VDD VSS standin_inv
XL Q D gn VDD VSS DLATCH_1_real
.ends
