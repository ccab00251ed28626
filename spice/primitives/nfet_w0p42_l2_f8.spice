* nfet_w0p42_l2_f8 netlist written by backstage/src/bin/cells.rs (make views)

.subckt nfet_w0p42_l2_f8 D G S B
XM0 D G S B sky130_fd_pr__nfet_01v8 W=0.42 L=2
XM1 D G S B sky130_fd_pr__nfet_01v8 W=0.42 L=2
XM2 D G S B sky130_fd_pr__nfet_01v8 W=0.42 L=2
XM3 D G S B sky130_fd_pr__nfet_01v8 W=0.42 L=2
XM4 D G S B sky130_fd_pr__nfet_01v8 W=0.42 L=2
XM5 D G S B sky130_fd_pr__nfet_01v8 W=0.42 L=2
XM6 D G S B sky130_fd_pr__nfet_01v8 W=0.42 L=2
XM7 D G S B sky130_fd_pr__nfet_01v8 W=0.42 L=2
.ends nfet_w0p42_l2_f8
