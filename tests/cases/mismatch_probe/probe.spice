.subckt mismatch_probe TOP DRAIN GATE VSS
XC0 TOP VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XM0 DRAIN GATE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1
.ends mismatch_probe
