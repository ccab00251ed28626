* ppair_interdigitated netlist written by backstage/src/bin/cells.rs (make views)

.subckt ppair_interdigitated DA DB GA GB S B
XMA0 DA GA S B sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMA1 DA GA S B sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMA2 DA GA S B sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMA3 DA GA S B sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMB0 DB GB S B sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMB1 DB GB S B sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMB2 DB GB S B sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMB3 DB GB S B sky130_fd_pr__pfet_01v8 W=2 L=0.5
.ends ppair_interdigitated
