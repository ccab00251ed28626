* pmirror_1to4 netlist written by backstage/src/bin/cells.rs (make views)

.subckt pmirror_1to4 IN OUT S B
XMREF IN IN S B sky130_fd_pr__pfet_01v8 W=2 L=1 m=2
XMOUT OUT IN S B sky130_fd_pr__pfet_01v8 W=2 L=1 m=8
.ends pmirror_1to4
