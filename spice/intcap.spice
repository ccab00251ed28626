* intcap netlist written by backstage/src/bin/cells.rs (make views)

.subckt intcap S1P S1N X4P X4N R1P R1N L1P L1N L2P L2N S2P S2N I2P I2N R2P R2N L3P L3N CM1 CM2 RT1 RT2 RB1P RB1N RB2P RB2N VSS
XC0 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC1 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC2 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC3 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC4 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC5 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC6 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC7 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC8 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC9 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC10 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC11 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC12 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC13 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC14 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC15 R2N L3N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC16 S2N I2N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC17 R2N L3N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC18 S2N I2N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC19 R2N L3N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC20 S2N I2N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC21 R2N L3N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC22 S2N I2N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC23 CM2 I2P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC24 RB2P RT2 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC25 RB2N RT2 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC26 CM2 I2N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC27 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC28 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC29 R2P L3P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC30 S2P I2P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC31 R2P L3P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC32 S2P I2P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC33 R2P L3P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC34 S2P I2P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC35 R2P L3P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC36 S2P I2P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC37 CM1 X4P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC38 RB1P RT1 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC39 RB1N RT1 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC40 CM1 X4N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC41 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC42 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC43 S1N X4N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC44 R1N L1N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC45 R1N L2N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC46 R1N L1N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC47 R1N L2N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC48 S1N X4N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC49 S1N X4N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC50 R1N L2N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC51 R1N L1N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC52 R1N L2N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC53 R1N L1N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC54 S1N X4N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC55 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC56 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC57 S1P X4P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC58 R1P L1P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC59 R1P L2P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC60 R1P L1P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC61 R1P L2P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC62 S1P X4P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC63 S1P X4P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC64 R1P L2P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC65 R1P L1P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC66 R1P L2P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC67 R1P L1P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC68 S1P X4P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC69 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC70 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC71 S1P X4P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC72 R1P L1P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC73 R1P L2P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC74 R1P L1P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC75 R1P L2P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC76 S1P X4P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC77 S1P X4P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC78 R1P L2P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC79 R1P L1P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC80 R1P L2P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC81 R1P L1P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC82 S1P X4P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC83 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC84 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC85 S1N X4N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC86 R1N L1N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC87 R1N L2N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC88 R1N L1N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC89 R1N L2N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC90 S1N X4N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC91 S1N X4N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC92 R1N L2N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC93 R1N L1N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC94 R1N L2N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC95 R1N L1N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC96 S1N X4N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC97 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC98 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC99 CM1 X4N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC100 RB1N RT1 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC101 RB1P RT1 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC102 CM1 X4P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC103 S2P I2P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC104 R2P L3P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC105 S2P I2P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC106 R2P L3P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC107 S2P I2P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC108 R2P L3P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC109 S2P I2P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC110 R2P L3P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC111 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC112 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC113 CM2 I2N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC114 RB2N RT2 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC115 RB2P RT2 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC116 CM2 I2P sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC117 S2N I2N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC118 R2N L3N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC119 S2N I2N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC120 R2N L3N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC121 S2N I2N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC122 R2N L3N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC123 S2N I2N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC124 R2N L3N sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC125 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC126 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC127 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC128 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC129 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC130 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC131 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC132 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC133 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC134 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC135 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC136 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC137 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC138 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC139 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
.ends intcap
