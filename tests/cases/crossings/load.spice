* Stand-in load for the crossing runner's tests
.subckt cco VDD VSS EN IIN OUT
R1 VDD VSS 1meg
.ends
