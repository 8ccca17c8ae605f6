* Control for the stand-ins: the built DFFR_1 (renamed DFFR_1_real by the test) unchanged behind
* the stand-in's name.  The functional proof must pass it.
.subckt DFFR_1_ext Q CLK D RESET_B VDD VSS
XC Q CLK D RESET_B VDD VSS DFFR_1_real
.ends
