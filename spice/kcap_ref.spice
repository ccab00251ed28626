* kcap_ref netlist written by backstage/src/bin/cells.rs (make views)

.subckt kcap_ref SUMP SUMN XP XN VSS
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
XC13 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC14 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC15 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC16 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC17 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC18 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC19 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC20 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC21 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC22 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC23 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC24 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC25 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC26 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC27 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC28 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC29 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC30 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC31 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC32 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC33 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC34 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC35 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC36 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC37 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC38 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC39 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC40 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC41 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC42 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC43 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC44 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC45 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC46 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC47 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC48 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC49 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC50 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC51 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC52 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC53 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC54 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC55 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC56 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC57 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC58 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC59 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC60 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC61 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC62 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC63 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC64 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC65 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC66 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC67 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC68 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC69 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC70 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC71 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC72 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC73 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC74 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC75 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC76 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC77 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC78 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC79 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC80 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC81 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC82 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC83 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC84 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC85 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC86 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC87 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC88 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC89 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC90 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC91 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC92 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC93 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC94 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC95 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC96 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC97 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC98 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC99 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC100 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC101 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC102 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC103 SUMP XP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC104 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC105 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC106 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC107 SUMN XN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC108 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC109 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC110 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC111 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC112 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC113 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC114 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC115 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC116 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC117 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC118 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC119 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC120 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
.ends kcap_ref
