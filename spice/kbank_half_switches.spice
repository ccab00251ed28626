* kbank_half_switches netlist written by backstage/src/bin/cells.rs (make views)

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
