* stand-in for the drawn cell: its devices, ports and sizes without the dummies

.subckt ppair_abba DA DB GA GB S B
XA0 DA GA S B sky130_fd_pr__pfet_01v8 W=4 L=0.5 m=1
XA1 DA GA S B sky130_fd_pr__pfet_01v8 W=4 L=0.5 m=1
XA2 DA GA S B sky130_fd_pr__pfet_01v8 W=4 L=0.5 m=1
XA3 DA GA S B sky130_fd_pr__pfet_01v8 W=4 L=0.5 m=1
XB0 DB GB S B sky130_fd_pr__pfet_01v8 W=4 L=0.5 m=1
XB1 DB GB S B sky130_fd_pr__pfet_01v8 W=4 L=0.5 m=1
XB2 DB GB S B sky130_fd_pr__pfet_01v8 W=4 L=0.5 m=1
XB3 DB GB S B sky130_fd_pr__pfet_01v8 W=4 L=0.5 m=1
.ends ppair_abba
