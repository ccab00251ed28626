* kcap_half netlist written by backstage/src/bin/cells.rs (make views)

.subckt kcap_half A SUM B T0 T1 T2 T3 VCM VSS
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
XC14 SUM A sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC15 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC16 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC17 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC18 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC19 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC20 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC21 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC22 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC23 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC24 SUM A sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC25 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC26 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC27 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC28 A B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC29 A B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC30 A T2 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC31 A T3 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC32 A B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC33 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC34 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC35 A T3 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC36 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC37 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC38 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC39 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC40 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC41 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC42 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC43 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC44 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC45 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC46 A T3 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC47 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC48 A B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC49 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC50 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC51 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC52 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC53 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC54 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC55 A T1 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC56 A T2 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC57 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC58 A T3 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC59 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC60 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC61 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC62 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC63 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC64 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC65 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC66 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC67 A B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC68 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC69 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC70 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC71 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC72 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC73 A B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC74 A B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC75 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC76 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC77 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC78 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC79 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC80 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC81 A B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC82 A B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC83 A B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC84 A T0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC85 A B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC86 A B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC87 A B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC88 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC89 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC90 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC91 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC92 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC93 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC94 A B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC95 A B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC96 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC97 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC98 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC99 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC100 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC101 A B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC102 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC103 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC104 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC105 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC106 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC107 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC108 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC109 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC110 A T3 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC111 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC112 A T2 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC113 A T1 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC114 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC115 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC116 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC117 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC118 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC119 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC120 A B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC121 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC122 A T3 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC123 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC124 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC125 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC126 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC127 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC128 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC129 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC130 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC131 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC132 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC133 A T3 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC134 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC135 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC136 A B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC137 A T3 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC138 A T2 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC139 A B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC140 A B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC141 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC142 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC143 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC144 SUM A sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC145 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC146 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC147 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC148 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC149 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC150 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC151 A VCM sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC152 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC153 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC154 SUM A sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC155 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC156 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC157 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC158 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC159 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC160 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC161 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC162 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC163 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC164 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC165 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC166 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC167 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC168 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
.ends kcap_half
