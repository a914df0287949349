.subckt readout VDD VSS EN CLK CCO DONE WORD0 WORD1
X1 EN VSS VSS VDD VDD n0 sky130_fd_sc_hd__clkinv_1
X2 CCO bits_1 n0 VSS VSS VDD VDD WORD0 sky130_fd_sc_hd__dfrtp_1
X3 CLK WORD0 EN VSS VSS VDD VDD WORD1 sky130_fd_sc_hd__dfrtp_1
X4 VSS VSS VDD VDD bits_1 unused_x4_lo sky130_fd_sc_hd__conb_1
X5 WORD1 VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_1
.ends readout
