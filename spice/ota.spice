* ota netlist written by backstage/src/bin/cells.rs (make views)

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

.subckt ota_pair DA DB GA GB S B
XMA0 DA GA S B sky130_fd_pr__nfet_01v8 W=9 L=0.5
XMA1 DA GA S B sky130_fd_pr__nfet_01v8 W=9 L=0.5
XMA2 DA GA S B sky130_fd_pr__nfet_01v8 W=9 L=0.5
XMA3 DA GA S B sky130_fd_pr__nfet_01v8 W=9 L=0.5
XMA4 DA GA S B sky130_fd_pr__nfet_01v8 W=9 L=0.5
XMA5 DA GA S B sky130_fd_pr__nfet_01v8 W=9 L=0.5
XMA6 DA GA S B sky130_fd_pr__nfet_01v8 W=9 L=0.5
XMA7 DA GA S B sky130_fd_pr__nfet_01v8 W=9 L=0.5
XMB0 DB GB S B sky130_fd_pr__nfet_01v8 W=9 L=0.5
XMB1 DB GB S B sky130_fd_pr__nfet_01v8 W=9 L=0.5
XMB2 DB GB S B sky130_fd_pr__nfet_01v8 W=9 L=0.5
XMB3 DB GB S B sky130_fd_pr__nfet_01v8 W=9 L=0.5
XMB4 DB GB S B sky130_fd_pr__nfet_01v8 W=9 L=0.5
XMB5 DB GB S B sky130_fd_pr__nfet_01v8 W=9 L=0.5
XMB6 DB GB S B sky130_fd_pr__nfet_01v8 W=9 L=0.5
XMB7 DB GB S B sky130_fd_pr__nfet_01v8 W=9 L=0.5
.ends ota_pair

.subckt ota_ncascode D G S B
XM0 D G S B sky130_fd_pr__nfet_01v8 W=9 L=0.5
XM1 D G S B sky130_fd_pr__nfet_01v8 W=9 L=0.5
XM2 D G S B sky130_fd_pr__nfet_01v8 W=9 L=0.5
XM3 D G S B sky130_fd_pr__nfet_01v8 W=9 L=0.5
.ends ota_ncascode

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

.subckt ota_pcascode D G S B
XM0 D G S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
XM1 D G S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
XM2 D G S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
XM3 D G S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
XM4 D G S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
XM5 D G S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
XM6 D G S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
XM7 D G S B sky130_fd_pr__pfet_01v8 W=9 L=0.5
.ends ota_pcascode

.subckt ota INP INN OUTP OUTN CMFB ITAIL VCASN VCASP VDD VSS
XTAIL ITAIL TAIL VSS VSS ota_tail
XPAIR X1 X2 INP INN TAIL VSS ota_pair
XNCASL OUTN VCASN X1 VSS ota_ncascode
XNCASR OUTP VCASN X2 VSS ota_ncascode
XLOAD Y1 Y2 CMFB CMFB VDD VDD ota_load
XPCASL OUTN VCASP Y1 VDD ota_pcascode
XPCASR OUTP VCASP Y2 VDD ota_pcascode
.ends ota
