* kbank_reference_switches netlist written by backstage/src/bin/cells.rs (make views)

.subckt kbank_reference_reset D G S B
XM0 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM1 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM2 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM3 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM4 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM5 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM6 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM7 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
.ends kbank_reference_reset

.subckt kbank_reference_nfet D G S B
XM0 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM1 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM2 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
XM3 D G S B sky130_fd_pr__nfet_01v8 W=2 L=0.15
.ends kbank_reference_nfet

.subckt kbank_reference_pfet D G S B
XM0 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15
XM1 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15
XM2 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15
XM3 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15
XM4 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15
XM5 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15
XM6 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15
XM7 D G S B sky130_fd_pr__pfet_01v8 W=2 L=0.15
.ends kbank_reference_pfet

.subckt kbank_reference_switches XP XN CXP CXN SUMP SUMN VSS VCM PH2E PH2 PH1 TRIM0 TRIM1 TRIM2 TRIM3 PH1B TRIMB0 TRIMB1 TRIMB2 TRIMB3 VDD
XRESET_P CXP PH2 VCM VSS kbank_reference_reset
XNFET_P CXP PH1 XP VSS kbank_reference_nfet
XNFET_N CXN PH1 XN VSS kbank_reference_nfet
XRESET_N CXN PH2 VCM VSS kbank_reference_reset
XPFET_P CXP PH1B XP VDD kbank_reference_pfet
XPFET_N CXN PH1B XN VDD kbank_reference_pfet
.ends kbank_reference_switches
