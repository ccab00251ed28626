* ota_bias_sink netlist written by backstage/src/bin/cells.rs (make views)

.subckt ota_bias_sink D G S B
XM0 D G S B sky130_fd_pr__nfet_01v8 W=1.3 L=0.5
XM1 D G S B sky130_fd_pr__nfet_01v8 W=1.3 L=0.5
XM2 D G S B sky130_fd_pr__nfet_01v8 W=1.3 L=0.5
XM3 D G S B sky130_fd_pr__nfet_01v8 W=1.3 L=0.5
.ends ota_bias_sink
