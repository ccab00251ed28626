* ota_load netlist written by backstage/src/bin/cells.rs (make views)

.subckt ota_load DA DB GA GB S B
XMA0 DA GA S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
XMA1 DA GA S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
XMA2 DA GA S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
XMA3 DA GA S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
XMA4 DA GA S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
XMA5 DA GA S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
XMA6 DA GA S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
XMA7 DA GA S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
XMB0 DB GB S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
XMB1 DB GB S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
XMB2 DB GB S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
XMB3 DB GB S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
XMB4 DB GB S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
XMB5 DB GB S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
XMB6 DB GB S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
XMB7 DB GB S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
.ends ota_load
