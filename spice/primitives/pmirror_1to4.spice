* pmirror_1to4 netlist written by backstage/src/bin/cells.rs (make views)

.subckt pmirror_1to4 IN OUT S B
XMREF0 IN IN S B sky130_fd_pr__pfet_01v8 W=2 L=1
XMREF1 IN IN S B sky130_fd_pr__pfet_01v8 W=2 L=1
XMOUT0 OUT IN S B sky130_fd_pr__pfet_01v8 W=2 L=1
XMOUT1 OUT IN S B sky130_fd_pr__pfet_01v8 W=2 L=1
XMOUT2 OUT IN S B sky130_fd_pr__pfet_01v8 W=2 L=1
XMOUT3 OUT IN S B sky130_fd_pr__pfet_01v8 W=2 L=1
XMOUT4 OUT IN S B sky130_fd_pr__pfet_01v8 W=2 L=1
XMOUT5 OUT IN S B sky130_fd_pr__pfet_01v8 W=2 L=1
XMOUT6 OUT IN S B sky130_fd_pr__pfet_01v8 W=2 L=1
XMOUT7 OUT IN S B sky130_fd_pr__pfet_01v8 W=2 L=1
.ends pmirror_1to4
