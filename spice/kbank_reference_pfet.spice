* kbank_reference_pfet netlist written by backstage/src/bin/cells.rs (make views)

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
