* Layout toy with a block

.subckt block_toy a y follow VDD VSS

* The toy cell, drawn before
XT a n follow VDD VSS layout_toy

* Inverter on its output
XM1 y n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XM2 y n VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1

.ends
