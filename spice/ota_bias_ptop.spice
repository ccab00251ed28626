* ota_bias_ptop netlist written by backstage/src/bin/cells.rs (make views)

.subckt ota_bias_ptop D G S B
XM0 D G S B sky130_fd_pr__pfet_01v8 W=0.8 L=0.5
.ends ota_bias_ptop
