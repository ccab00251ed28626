* ota_bias netlist written by backstage/src/bin/cells.rs (make views)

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

.subckt ota_bias_sink D G S B
XM0 D G S B sky130_fd_pr__nfet_01v8 W=1.3 L=0.5
XM1 D G S B sky130_fd_pr__nfet_01v8 W=1.3 L=0.5
XM2 D G S B sky130_fd_pr__nfet_01v8 W=1.3 L=0.5
XM3 D G S B sky130_fd_pr__nfet_01v8 W=1.3 L=0.5
.ends ota_bias_sink

.subckt ota_bias_ndiode D G S B
XM0 D G S B sky130_fd_pr__nfet_01v8 W=1.65 L=0.5
XM1 D G S B sky130_fd_pr__nfet_01v8 W=1.65 L=0.5
.ends ota_bias_ndiode

.subckt ota_bias_nbottom D G S B
XM0 D G S B sky130_fd_pr__nfet_01v8 W=0.42 L=1.2
.ends ota_bias_nbottom

.subckt ota_bias_source D G S B
XM0 D G S B sky130_fd_pr__pfet_01v8 W=1.65 L=0.5
XM1 D G S B sky130_fd_pr__pfet_01v8 W=1.65 L=0.5
XM2 D G S B sky130_fd_pr__pfet_01v8 W=1.65 L=0.5
XM3 D G S B sky130_fd_pr__pfet_01v8 W=1.65 L=0.5
.ends ota_bias_source

.subckt ota_bias_pdiode D G S B
XM0 D G S B sky130_fd_pr__pfet_01v8 W=1.65 L=0.5
XM1 D G S B sky130_fd_pr__pfet_01v8 W=1.65 L=0.5
XM2 D G S B sky130_fd_pr__pfet_01v8 W=1.65 L=0.5
XM3 D G S B sky130_fd_pr__pfet_01v8 W=1.65 L=0.5
.ends ota_bias_pdiode

.subckt ota_bias_ptop D G S B
XM0 D G S B sky130_fd_pr__pfet_01v8 W=0.8 L=0.5
.ends ota_bias_ptop

.subckt ota_bias_pmirror IN OUT S B
XMREF0 IN IN S B sky130_fd_pr__pfet_01v8 W=1.65 L=0.5
XMREF1 IN IN S B sky130_fd_pr__pfet_01v8 W=1.65 L=0.5
XMREF2 IN IN S B sky130_fd_pr__pfet_01v8 W=1.65 L=0.5
XMREF3 IN IN S B sky130_fd_pr__pfet_01v8 W=1.65 L=0.5
XMOUT0 OUT IN S B sky130_fd_pr__pfet_01v8 W=1.65 L=0.5
XMOUT1 OUT IN S B sky130_fd_pr__pfet_01v8 W=1.65 L=0.5
XMOUT2 OUT IN S B sky130_fd_pr__pfet_01v8 W=1.65 L=0.5
XMOUT3 OUT IN S B sky130_fd_pr__pfet_01v8 W=1.65 L=0.5
.ends ota_bias_pmirror

.subckt ota_bias IBIAS ITAIL1 ITAIL2 VBP VCASN VCASP VDD VSS
XNMIRROR IBIAS VBP VSS VSS ota_bias_nmirror
XSINK VCASP IBIAS VSS VSS ota_bias_sink
XNDIODE VCASN VCASN NMID VSS ota_bias_ndiode
XNBOTTOM NMID VCASN VSS VSS ota_bias_nbottom
XSOURCE1 ITAIL2 VBP VDD VDD ota_bias_source
XSOURCE2 VCASN VBP VDD VDD ota_bias_source
XPDIODE VCASP VCASP PMID VDD ota_bias_pdiode
XPTOP PMID VCASP VDD VDD ota_bias_ptop
XPMIRROR VBP ITAIL1 VDD VDD ota_bias_pmirror
.ends ota_bias
