* Control for the stand-ins: the built DLATCH_1 (renamed DLATCH_1_real by the test) unchanged behind
* the stand-in's name.  The functional proof must pass it.
.subckt DLATCH_1_ext Q D GATE VDD VSS
XC Q D GATE VDD VSS DLATCH_1_real
.ends
