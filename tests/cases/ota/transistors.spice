.subckt ota INP INN OUTP OUTN CMFB ITAIL VCASN VCASP VDD VSS
xm1 x1 INP tail VSS sky130_fd_pr__nfet_01v8 w=9 l=0.5 m=8
xm2 x2 INN tail VSS sky130_fd_pr__nfet_01v8 w=9 l=0.5 m=8
xm3 OUTN VCASN x1 VSS sky130_fd_pr__nfet_01v8 w=9 l=0.5 m=4
xm4 OUTP VCASN x2 VSS sky130_fd_pr__nfet_01v8 w=9 l=0.5 m=4
xm5 OUTN VCASP y1 VDD sky130_fd_pr__pfet_01v8 w=9 l=0.5 m=8
xm6 OUTP VCASP y2 VDD sky130_fd_pr__pfet_01v8 w=9 l=0.5 m=8
xm7 y1 CMFB VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.5 m=8
xm8 y2 CMFB VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.5 m=8
xmt tail ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=52
xmr ITAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=2
.ends ota
.subckt ota_bias IBIAS ITAIL1 ITAIL2 VBP VCASN VCASP VDD VSS
xnr IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.5 m=4
xno VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.5 m=4
xns VCASP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.5 m=4
xpr VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.65 l=0.5 m=4
xpo1 ITAIL1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.65 l=0.5 m=4
xpo2 ITAIL2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.65 l=0.5 m=4
xpo3 VCASN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.65 l=0.5 m=4
xma VCASN VCASN nmid VSS sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 m=2
xmb nmid VCASN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 m=1
xmc VCASP VCASP pmid VDD sky130_fd_pr__pfet_01v8 w=1.65 l=0.5 m=4
xmd pmid VCASP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.5 m=1
.ends ota_bias
