* pfet_w20_l0p15_f1 netlist written by backstage/src/bin/cells.rs (make views)

.subckt pfet_w20_l0p15_f1 D G S B
XM0 D G S B sky130_fd_pr__pfet_01v8 W=20 L=0.15
.ends pfet_w20_l0p15_f1
