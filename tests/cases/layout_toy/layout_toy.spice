* Layout toy cell

.subckt layout_toy in out follow VDD VSS

* Inverter
XM1 out in VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XM2 out in VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=2

* Low-threshold inverter
XM3 mid out VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1
XM4 mid out VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1

* Native source follower
XM5 VDD mid follow VSS sky130_fd_pr__nfet_03v3_nvt W=2 L=0.5 nf=1

* Load on the inner node
XC1 mid VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22

.ends
