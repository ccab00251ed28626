* ota_tail netlist written by backstage/src/bin/cells.rs (make views)

.subckt ota_tail IN OUT S B
XMREF0 IN IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMREF1 IN IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT0 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT1 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT2 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT3 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT4 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT5 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT6 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT7 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT8 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT9 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT10 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT11 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT12 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT13 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT14 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT15 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT16 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT17 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT18 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT19 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT20 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT21 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT22 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT23 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT24 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT25 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT26 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT27 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT28 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT29 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT30 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT31 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT32 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT33 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT34 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT35 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT36 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT37 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT38 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT39 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT40 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT41 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT42 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT43 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT44 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT45 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT46 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT47 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT48 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT49 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT50 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
XMOUT51 OUT IN S B sky130_fd_pr__nfet_01v8 W=5 L=0.5
.ends ota_tail
