* pmirror_1to4 with one device a finger, as its extracted netlist has them, for the tests of the mirror deck

.subckt pmirror_1to4 IN OUT S B
XIN0 IN IN S B sky130_fd_pr__pfet_01v8 W=2 L=1 m=1
XIN1 IN IN S B sky130_fd_pr__pfet_01v8 W=2 L=1 m=1
XOUT0 OUT IN S B sky130_fd_pr__pfet_01v8 W=2 L=1 m=1
XOUT1 OUT IN S B sky130_fd_pr__pfet_01v8 W=2 L=1 m=1
XOUT2 OUT IN S B sky130_fd_pr__pfet_01v8 W=2 L=1 m=1
XOUT3 OUT IN S B sky130_fd_pr__pfet_01v8 W=2 L=1 m=1
XOUT4 OUT IN S B sky130_fd_pr__pfet_01v8 W=2 L=1 m=1
XOUT5 OUT IN S B sky130_fd_pr__pfet_01v8 W=2 L=1 m=1
XOUT6 OUT IN S B sky130_fd_pr__pfet_01v8 W=2 L=1 m=1
XOUT7 OUT IN S B sky130_fd_pr__pfet_01v8 W=2 L=1 m=1
.ends pmirror_1to4
