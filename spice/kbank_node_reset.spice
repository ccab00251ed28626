* kbank_node_reset netlist written by backstage/src/bin/cells.rs (make views)

.subckt kbank_node_reset D G S B
XM0 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM1 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
.ends kbank_node_reset
