* ota_bias_nbottom netlist written by backstage/src/bin/cells.rs (make views)

.subckt ota_bias_nbottom D G S B
XM0 D G S B sky130_fd_pr__nfet_01v8 W=0.42 L=1.2
.ends ota_bias_nbottom
