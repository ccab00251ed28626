* ota_bias_nmirror netlist written by backstage/src/bin/cells.rs (make views)

.subckt ota_bias_nmirror IN OUT S B
XMREF0 IN IN S B sky130_fd_pr__nfet_01v8 W=1.3 L=0.5
XMREF1 IN IN S B sky130_fd_pr__nfet_01v8 W=1.3 L=0.5
XMREF2 IN IN S B sky130_fd_pr__nfet_01v8 W=1.3 L=0.5
XMREF3 IN IN S B sky130_fd_pr__nfet_01v8 W=1.3 L=0.5
XMOUT0 OUT IN S B sky130_fd_pr__nfet_01v8 W=1.3 L=0.5
XMOUT1 OUT IN S B sky130_fd_pr__nfet_01v8 W=1.3 L=0.5
XMOUT2 OUT IN S B sky130_fd_pr__nfet_01v8 W=1.3 L=0.5
XMOUT3 OUT IN S B sky130_fd_pr__nfet_01v8 W=1.3 L=0.5
.ends ota_bias_nmirror
