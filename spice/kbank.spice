* kbank netlist written by backstage/src/bin/cells.rs (make views)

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

.subckt kbank_far_reset D G S B
XM0 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM1 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
.ends kbank_far_reset

.subckt kbank_far_nfet D G S B
XM0 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM1 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
.ends kbank_far_nfet

.subckt kbank_far_pfet D G S B
XM0 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15
XM1 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15
.ends kbank_far_pfet

.subckt kbank_node_reset D G S B
XM0 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM1 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
.ends kbank_node_reset

.subckt kbank_input_nfet D G S B
XM0 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM1 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM2 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM3 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
.ends kbank_input_nfet

.subckt kbank_plate_reset D G S B
XM0 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM1 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM2 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM3 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM4 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM5 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM6 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM7 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
.ends kbank_plate_reset

.subckt kbank_idle D G S B
XM0 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM1 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
.ends kbank_idle

.subckt kbank_select_nfet D G S B
XM0 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM1 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
.ends kbank_select_nfet

.subckt kbank_input_pfet D G S B
XM0 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15
XM1 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15
XM2 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15
XM3 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15
XM4 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15
XM5 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15
XM6 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15
XM7 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15
.ends kbank_input_pfet

.subckt kbank_select_pfet D G S B
XM0 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15
XM1 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15
XM2 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15
XM3 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15
.ends kbank_select_pfet

.subckt kbank_half_switches IN B T0 T1 T2 T3 A F SUM VSS VCM PH2E PH2 PH1 TRIM0 TRIM1 TRIM2 TRIM3 PH1B TRIMB0 TRIMB1 TRIMB2 TRIMB3 VDD
XFAR_RESET F PH2 VCM VSS kbank_far_reset
XFAR_NFET F PH1 SUM VSS kbank_far_nfet
XFAR_PFET F PH1B SUM VDD kbank_far_pfet
XNODE_RESET A PH2E VSS VSS kbank_node_reset
XINPUT_NFET B PH1 IN VSS kbank_input_nfet
XPLATE_RESET B PH2 VCM VSS kbank_plate_reset
XIDLE0 T0 TRIMB0 VCM VSS kbank_idle
XSELECT_NFET0 T0 TRIM0 B VSS kbank_select_nfet
XSELECT_NFET1 T1 TRIM1 B VSS kbank_select_nfet
XIDLE1 T1 TRIMB1 VCM VSS kbank_idle
XIDLE2 T2 TRIMB2 VCM VSS kbank_idle
XSELECT_NFET2 T2 TRIM2 B VSS kbank_select_nfet
XSELECT_NFET3 T3 TRIM3 B VSS kbank_select_nfet
XIDLE3 T3 TRIMB3 VCM VSS kbank_idle
XINPUT_PFET IN PH1B B VDD kbank_input_pfet
XSELECT_PFET0 T0 TRIMB0 B VDD kbank_select_pfet
XSELECT_PFET1 T1 TRIMB1 B VDD kbank_select_pfet
XSELECT_PFET2 T2 TRIMB2 B VDD kbank_select_pfet
XSELECT_PFET3 T3 TRIMB3 B VDD kbank_select_pfet
.ends kbank_half_switches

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

.subckt kbank_reference_reset D G S B
XM0 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM1 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM2 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM3 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM4 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM5 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM6 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM7 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
.ends kbank_reference_reset

.subckt kbank_reference_nfet D G S B
XM0 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM1 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM2 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM3 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
.ends kbank_reference_nfet

.subckt kbank_reference_pfet D G S B
XM0 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15
XM1 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15
XM2 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15
XM3 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15
XM4 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15
XM5 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15
XM6 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15
XM7 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15
.ends kbank_reference_pfet

.subckt kbank_reference_switches XP XN CXP CXN SUMP SUMN VSS VCM PH2E PH2 PH1 TRIM0 TRIM1 TRIM2 TRIM3 PH1B TRIMB0 TRIMB1 TRIMB2 TRIMB3 VDD
XRESET_P CXP PH2 VCM VSS kbank_reference_reset
XNFET_P CXP PH1 XP VSS kbank_reference_nfet
XNFET_N CXN PH1 XN VSS kbank_reference_nfet
XRESET_N CXN PH2 VCM VSS kbank_reference_reset
XPFET_P CXP PH1B XP VDD kbank_reference_pfet
XPFET_N CXN PH1B XN VDD kbank_reference_pfet
.ends kbank_reference_switches

.subckt kbank SUMP SUMN XP XN X4P X4N I2P I2N VCM VDD VSS PH1 PH1B PH2 PH2E TRIM0 TRIM1 TRIM2 TRIM3 TRIMB0 TRIMB1 TRIMB2 TRIMB3
XX4P X4P_A X4P_F X4P_B X4P_T0 X4P_T1 X4P_T2 X4P_T3 VCM VSS kcap_half
XX4P_SWITCHES X4P X4P_B X4P_T0 X4P_T1 X4P_T2 X4P_T3 X4P_A X4P_F SUMN VSS VCM PH2E PH2 PH1 TRIM0 TRIM1 TRIM2 TRIM3 PH1B TRIMB0 TRIMB1 TRIMB2 TRIMB3 VDD kbank_half_switches
XI2P I2P_A I2P_F I2P_B I2P_T0 I2P_T1 I2P_T2 I2P_T3 VCM VSS kcap_half
XI2P_SWITCHES I2P I2P_B I2P_T0 I2P_T1 I2P_T2 I2P_T3 I2P_A I2P_F SUMN VSS VCM PH2E PH2 PH1 TRIM0 TRIM1 TRIM2 TRIM3 PH1B TRIMB0 TRIMB1 TRIMB2 TRIMB3 VDD kbank_half_switches
XREF SUMP SUMN CXP CXN VSS kcap_ref
XREF_SWITCHES XP XN CXP CXN SUMP SUMN VSS VCM PH2E PH2 PH1 TRIM0 TRIM1 TRIM2 TRIM3 PH1B TRIMB0 TRIMB1 TRIMB2 TRIMB3 VDD kbank_reference_switches
XX4N X4N_A X4N_F X4N_B X4N_T0 X4N_T1 X4N_T2 X4N_T3 VCM VSS kcap_half
XX4N_SWITCHES X4N X4N_B X4N_T0 X4N_T1 X4N_T2 X4N_T3 X4N_A X4N_F SUMP VSS VCM PH2E PH2 PH1 TRIM0 TRIM1 TRIM2 TRIM3 PH1B TRIMB0 TRIMB1 TRIMB2 TRIMB3 VDD kbank_half_switches
XI2N I2N_A I2N_F I2N_B I2N_T0 I2N_T1 I2N_T2 I2N_T3 VCM VSS kcap_half
XI2N_SWITCHES I2N I2N_B I2N_T0 I2N_T1 I2N_T2 I2N_T3 I2N_A I2N_F SUMP VSS VCM PH2E PH2 PH1 TRIM0 TRIM1 TRIM2 TRIM3 PH1B TRIMB0 TRIMB1 TRIMB2 TRIMB3 VDD kbank_half_switches
.ends kbank
