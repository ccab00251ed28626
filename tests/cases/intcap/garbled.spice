.subckt intcap S1P S1N X4P X4N R1P R1N L1P L1N L2P L2N S2P S2N I2P I2N R2P R2N L3P L3N
+ CM1 CM2 RT1 RT2 RB1P RB1N RB2P RB2N VSS
Xci1p S1P X4P sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8
Cc1 X4P S1P 0.6q
.ends intcap
