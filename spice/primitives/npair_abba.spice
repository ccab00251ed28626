* npair_abba netlist written by backstage/src/bin/cells.rs (make views)

.subckt npair_abba DA DB GA GB S B
XMA DA GA S B sky130_fd_pr__nfet_01v8 W=4 L=0.5 m=4
XMB DB GB S B sky130_fd_pr__nfet_01v8 W=4 L=0.5 m=4
.ends npair_abba
