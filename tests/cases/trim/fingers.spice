.subckt kbank SUMP SUMN XP XN X4P X4N I2P I2N VCM VDD VSS PH1 PH1B PH2 PH2E TRIM0 TRIM1 TRIM2 TRIM3 TRIMB0 TRIMB1 TRIMB2 TRIMB3
.model ideal sw vt=0.9 vh=0 ron=100 roff=1e12

* X4P into SUMN
xx4p_in0 X4P PH1 X4P_B VSS sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.31 as=0.62 ps=4.62 w=2 l=0.15
xx4p_in1 X4P_B PH1 X4P VSS sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=0.15
xx4p_in2 X4P PH1 X4P_B VSS sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.31 as=0.31 ps=2.31 w=1 l=0.15
xx4p_in_b0 X4P PH1B X4P_B VDD sky130_fd_pr__pfet_01v8 ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=0.15
xx4p_in_b1 X4P_B PH1B X4P VDD sky130_fd_pr__pfet_01v8 ad=0.62 pd=4.62 as=0.31 ps=2.31 w=2 l=0.15
xx4p_dummy0 X4P X4P X4P VSS sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=0.15
xx4p_dummy1 X4P_B X4P_B X4P_B VSS sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.31 as=0.31 ps=2.31 w=2 l=0.15
sx4p_reset X4P_B VCM PH2 VSS ideal
sx4p_select0 X4P_B X4P_T0 TRIM0 VSS ideal
sx4p_select0_b X4P_B X4P_T0 VDD TRIMB0 ideal
sx4p_idle0 X4P_T0 VCM TRIMB0 VSS ideal
sx4p_select1 X4P_B X4P_T1 TRIM1 VSS ideal
sx4p_select1_b X4P_B X4P_T1 VDD TRIMB1 ideal
sx4p_idle1 X4P_T1 VCM TRIMB1 VSS ideal
sx4p_select2 X4P_B X4P_T2 TRIM2 VSS ideal
sx4p_select2_b X4P_B X4P_T2 VDD TRIMB2 ideal
sx4p_idle2 X4P_T2 VCM TRIMB2 VSS ideal
sx4p_select3 X4P_B X4P_T3 TRIM3 VSS ideal
sx4p_select3_b X4P_B X4P_T3 VDD TRIMB3 ideal
sx4p_idle3 X4P_T3 VCM TRIMB3 VSS ideal
xx4p_node0 X4P_A PH2E VSS VSS sky130_fd_pr__nfet_01v8 ad=0.62 pd=4.62 as=0.31 ps=2.31 w=2 l=0.15
xx4p_node1 VSS PH2E X4P_A VSS sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.31 as=0.62 ps=4.62 w=2 l=0.15
xx4p_node2 X4P_A PH2E VSS VSS sky130_fd_pr__nfet_01v8 ad=0.62 pd=4.62 as=0.31 ps=2.31 w=2 l=0.15
sx4p_far X4P_F SUMN PH1 VSS ideal
xsumn_dummy0 SUMN SUMN SUMN VSS sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.31 as=0.62 ps=4.62 w=2 l=0.15
xsumn_dummy1 SUMN SUMN SUMN VSS sky130_fd_pr__nfet_01v8 ad=0.62 pd=4.62 as=0.31 ps=2.31 w=2 l=0.15
sx4p_far_b X4P_F SUMN VDD PH1B ideal
sx4p_far_reset X4P_F VCM PH2 VSS ideal
cx4p_cb X4P_F X4P_A 79.4f
cx4p_m0 X4P_A X4P_B 397f
cx4p_t0 X4P_A X4P_T0 19.85f
cx4p_t1 X4P_A X4P_T1 39.7f
cx4p_t2 X4P_A X4P_T2 79.4f
cx4p_t3 X4P_A X4P_T3 158.8f
cx4p_md X4P_A VCM 1409.35f
cx4p_parasitic X4P_A VSS 160f

* X4N into SUMP
sx4n_in X4N X4N_B PH1 VSS ideal
sx4n_in_b X4N X4N_B VDD PH1B ideal
sx4n_reset X4N_B VCM PH2 VSS ideal
sx4n_select0 X4N_B X4N_T0 TRIM0 VSS ideal
sx4n_select0_b X4N_B X4N_T0 VDD TRIMB0 ideal
sx4n_idle0 X4N_T0 VCM TRIMB0 VSS ideal
sx4n_select1 X4N_B X4N_T1 TRIM1 VSS ideal
sx4n_select1_b X4N_B X4N_T1 VDD TRIMB1 ideal
sx4n_idle1 X4N_T1 VCM TRIMB1 VSS ideal
sx4n_select2 X4N_B X4N_T2 TRIM2 VSS ideal
sx4n_select2_b X4N_B X4N_T2 VDD TRIMB2 ideal
sx4n_idle2 X4N_T2 VCM TRIMB2 VSS ideal
sx4n_select3 X4N_B X4N_T3 TRIM3 VSS ideal
sx4n_select3_b X4N_B X4N_T3 VDD TRIMB3 ideal
sx4n_idle3 X4N_T3 VCM TRIMB3 VSS ideal
sx4n_node X4N_A VSS PH2E VSS ideal
sx4n_far X4N_F SUMP PH1 VSS ideal
sx4n_far_b X4N_F SUMP VDD PH1B ideal
sx4n_far_reset X4N_F VCM PH2 VSS ideal
cx4n_cb X4N_F X4N_A 79.4f
cx4n_m0 X4N_A X4N_B 397f
cx4n_t0 X4N_A X4N_T0 19.85f
cx4n_t1 X4N_A X4N_T1 39.7f
cx4n_t2 X4N_A X4N_T2 79.4f
cx4n_t3 X4N_A X4N_T3 158.8f
cx4n_md X4N_A VCM 1409.35f
cx4n_parasitic X4N_A VSS 160f

* I2P into SUMN
si2p_in I2P I2P_B PH1 VSS ideal
si2p_in_b I2P I2P_B VDD PH1B ideal
si2p_reset I2P_B VCM PH2 VSS ideal
si2p_select0 I2P_B I2P_T0 TRIM0 VSS ideal
si2p_select0_b I2P_B I2P_T0 VDD TRIMB0 ideal
si2p_idle0 I2P_T0 VCM TRIMB0 VSS ideal
si2p_select1 I2P_B I2P_T1 TRIM1 VSS ideal
si2p_select1_b I2P_B I2P_T1 VDD TRIMB1 ideal
si2p_idle1 I2P_T1 VCM TRIMB1 VSS ideal
si2p_select2 I2P_B I2P_T2 TRIM2 VSS ideal
si2p_select2_b I2P_B I2P_T2 VDD TRIMB2 ideal
si2p_idle2 I2P_T2 VCM TRIMB2 VSS ideal
si2p_select3 I2P_B I2P_T3 TRIM3 VSS ideal
si2p_select3_b I2P_B I2P_T3 VDD TRIMB3 ideal
si2p_idle3 I2P_T3 VCM TRIMB3 VSS ideal
si2p_node I2P_A VSS PH2E VSS ideal
si2p_far I2P_F SUMN PH1 VSS ideal
si2p_far_b I2P_F SUMN VDD PH1B ideal
si2p_far_reset I2P_F VCM PH2 VSS ideal
ci2p_cb I2P_F I2P_A 79.4f
ci2p_m0 I2P_A I2P_B 397f
ci2p_t0 I2P_A I2P_T0 19.85f
ci2p_t1 I2P_A I2P_T1 39.7f
ci2p_t2 I2P_A I2P_T2 79.4f
ci2p_t3 I2P_A I2P_T3 158.8f
ci2p_md I2P_A VCM 1409.35f
ci2p_parasitic I2P_A VSS 160f

* I2N into SUMP
si2n_in I2N I2N_B PH1 VSS ideal
si2n_in_b I2N I2N_B VDD PH1B ideal
si2n_reset I2N_B VCM PH2 VSS ideal
si2n_select0 I2N_B I2N_T0 TRIM0 VSS ideal
si2n_select0_b I2N_B I2N_T0 VDD TRIMB0 ideal
si2n_idle0 I2N_T0 VCM TRIMB0 VSS ideal
si2n_select1 I2N_B I2N_T1 TRIM1 VSS ideal
si2n_select1_b I2N_B I2N_T1 VDD TRIMB1 ideal
si2n_idle1 I2N_T1 VCM TRIMB1 VSS ideal
si2n_select2 I2N_B I2N_T2 TRIM2 VSS ideal
si2n_select2_b I2N_B I2N_T2 VDD TRIMB2 ideal
si2n_idle2 I2N_T2 VCM TRIMB2 VSS ideal
si2n_select3 I2N_B I2N_T3 TRIM3 VSS ideal
si2n_select3_b I2N_B I2N_T3 VDD TRIMB3 ideal
si2n_idle3 I2N_T3 VCM TRIMB3 VSS ideal
si2n_node I2N_A VSS PH2E VSS ideal
si2n_far I2N_F SUMP PH1 VSS ideal
si2n_far_b I2N_F SUMP VDD PH1B ideal
si2n_far_reset I2N_F VCM PH2 VSS ideal
ci2n_cb I2N_F I2N_A 79.4f
ci2n_m0 I2N_A I2N_B 397f
ci2n_t0 I2N_A I2N_T0 19.85f
ci2n_t1 I2N_A I2N_T1 39.7f
ci2n_t2 I2N_A I2N_T2 79.4f
ci2n_t3 I2N_A I2N_T3 158.8f
ci2n_md I2N_A VCM 1409.35f
ci2n_parasitic I2N_A VSS 160f

* C_X from XP into SUMP
sxp_in XP XP_B PH1 VSS ideal
sxp_in_b XP XP_B VDD PH1B ideal
sxp_reset XP_B VCM PH2 VSS ideal
cxp XP_B SUMP 734.45f

* C_X from XN into SUMN
sxn_in XN XN_B PH1 VSS ideal
sxn_in_b XN XN_B VDD PH1B ideal
sxn_reset XN_B VCM PH2 VSS ideal
cxn XN_B SUMN 734.45f

.ends kbank
