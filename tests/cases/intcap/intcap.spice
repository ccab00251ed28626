.subckt intcap S1P S1N X4P X4N R1P R1N L1P L1N L2P L2N S2P S2N I2P I2N R2P R2N L3P L3N
+ CM1 CM2 RT1 RT2 RB1P RB1N RB2P RB2N VSS

* first integrator
Xci1p_a S1P X4P__n1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4
Xci1p_b S1P__n1 X4P sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4
Xci1n_a S1N X4N sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=3
Xci1n_b S1N X4N sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=5
Xcu1p_a R1P__n1 L1P sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4
Xcu1p_b R1P L1P sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4
Xcu1n R1N L1N sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8
Xcd1p R1P L2P__n1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8
Xcd1n_a R1N L2N sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=6
Xcd1n_b R1N__n1 L2N sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
Rw1 X4P X4P__n1 2.5
Rw2 S1P S1P__n1 1.5
Rw3 R1P R1P__n1 4
Rw4 L2P L2P__n1 3
Rw5 R1N R1N__n1 2

* second integrator, with cu2p split for the reversed-connection test
Xci2p S2P I2P sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8
Xci2n S2N I2N sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8
Xcu2p_a R2P L3P sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=6
Xcu2p_b R2P L3P sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
Xcu2n R2N L3N__n1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8
Rw6 L3N L3N__n1 1

* CMFB
Xcs1p CM1 X4P sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
Xcs1n_a CM1 X4N sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xcs1n_b CM1 X4N sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xcr1p RB1P RT1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
Xcr1n RB1N RT1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
Xcs2p CM2 I2P sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
Xcs2n CM2 I2N sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
Xcr2p RB2P RT2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
Xcr2n RB2N RT2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2

* dummy ring
Xdummy VSS VSS__n1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=20
Rw7 VSS VSS__n1 0.5

* 0.6 fF adds to ci1p, 0.3 fF to cu1p, 0.4 fF to cd1n and 0.25 fF to cu2n,
* and the other couplings lie off every branch
Cc1 X4P__n1 S1P__n1 0.6f
Cc2 L1P R1P__n1 0.3f
Cc3 L1P R1N 0.2f
Cc4 R1P VSS 5f
Cc5 L2N R1N__n1 0.4f
Cc6 S2P VSS 3f
Cc7 L3N__n1 R2N 0.25f
Cc8 CM1 X4P 0.1f
Cc9 X4P R1P__n1 0.15f
Cc10 X4N R1N 0.11f
Cc11 I2N VSS 2f
Cc12 L3P VSS 1.5f

* couplings between the halves, which only the differential pairs count, and
* L1N to S1P, from an input to a summing node, which none counts
Cx1 X4P__n1 S1N 0.16f
Cx2 X4N R1P__n1 0.12f
Cx3 L1N R1P 0.06f
Cx4 L2P R1N__n1 0.07f
Cx5 I2P S2N 0.14f
Cx6 L1N S1P 0.09f
.ends intcap
