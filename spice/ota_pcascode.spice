* ota_pcascode netlist written by backstage/src/bin/cells.rs (make views)

.subckt ota_pcascode D G S B
XM0 D G S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
XM1 D G S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
XM2 D G S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
XM3 D G S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
XM4 D G S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
XM5 D G S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
XM6 D G S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
XM7 D G S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
.ends ota_pcascode
