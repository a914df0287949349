* Layout reader case: a length that is no number

.subckt garbled a b VSS
XM1 a b VSS VSS sky130_fd_pr__nfet_01v8 W=wide L=0.15
.ends
