* mim_1to2 netlist written by backstage/src/bin/cells.rs (make views)

.subckt mim_1to2 TA TB B VSS
XC0 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC1 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC2 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC3 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC4 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC5 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC6 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC7 TA B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC8 TA B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC9 TB B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC10 TB B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC11 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC12 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC13 TB B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC14 TB B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC15 TB B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC16 TB B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC17 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC18 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC19 TB B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC20 TB B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC21 TA B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC22 TA B sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC23 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC24 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC25 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC26 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC27 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC28 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
XC29 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
.ends mim_1to2
