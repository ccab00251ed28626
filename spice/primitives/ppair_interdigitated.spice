* ppair_interdigitated netlist written by backstage/src/bin/cells.rs (make views)

.subckt ppair_interdigitated DA DB GA GB S B
XMA DA GA S B sky130_fd_pr__pfet_01v8 W=2 L=0.5 m=4
XMB DB GB S B sky130_fd_pr__pfet_01v8 W=2 L=0.5 m=4
.ends ppair_interdigitated
