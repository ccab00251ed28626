* Hand-written cases of the reduction, in the cell bank
.subckt bank A B G H VDD VSS
C1 N VSS 1.5f
R1 N B 100
X9 N A sky130_fd_pr__cap_mim_m3_1 l=3 w=3
* three parallel fingers, the second turned round
XM1 N G A VSS sky130_fd_pr__nfet_01v8 ad=0.62 pd=4.62 as=0.31 ps=2.31 w=2 l=0.15
XM2 A G N VSS sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.31 as=0.465 ps=3.465 w=2 l=0.15
XM4 N H A VSS sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=0.15
XM5 N G A VSS sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.31 as=0.31 ps=2.31 w=1 l=0.15
XM3 N G A VSS sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=0.15
XP1 N G A VDD sky130_fd_pr__pfet_01v8 ad=0.31 pd=2.31
+ as=0.31 ps=2.31 w=2 l=0.15
XP2 N G A VDD SKY130_FD_PR__PFET_01V8 AD=0.31 PD=2.31 AS=0.31 PS=2.31 W=2 L=0.15
XD1 A A A VSS sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=0.15
XD2 N N N VSS sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=0.15
XD3 B G B VSS sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=0.15
XD4 H G VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=0.15
XL1 N G A VSS sky130_fd_pr__nfet_01v8 w=2
XL2 N G A VSS sky130_fd_pr__nfet_01v8 w=2
XF1 N G A VSS sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=0.15 nf=2
XK1 N G A VSS sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=0.15 m=2
XG1 N G A VSS sky130_fd_pr__nfet_01v8 ad=0.31 as=? w=2 l=0.15
XG2 N G A VSS sky130_fd_pr__nfet_01v8 ad=0.31 as=? w=2 l=0.15
.ends bank

.subckt other A VSS
XO1 A A A VSS sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=0.15
XO2 N A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=0.15
XO3 N A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=0.15
.ends other
