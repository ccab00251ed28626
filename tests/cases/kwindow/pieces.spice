.global VSS

.subckt other A B
C1 A B 1p
.ends other

.subckt kcap SUMP SUMN XP XN VCM VSS
+ X4P_A X4P_B X4P_T0 X4P_T1 X4P_T2 X4P_T3 X4N_A X4N_B X4N_T0 X4N_T1 X4N_T2 X4N_T3
+ I2P_A I2P_B I2P_T0 I2P_T1 I2P_T2 I2P_T3 I2N_A I2N_B I2N_T0 I2N_T1 I2N_T2 I2N_T3
X0 X4P_A X4P_B sky130_fd_pr__cap_mim_m3_1 w=3 l=3
X1 SUMN X4P_A sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Rw0 X4P_A X4P_A__a_10_20n3 0.12
Rtie0 VSS VSS__sub 1m
Cw0 X4P_A VSS 1.5f
Cw1 X4P_A__a_10_20n3 X4P_B 2.25e-15 $ strap to its own bottom plate
cw2 x4p_a__a_10_20n3 X4P_A 7f
CW3 SUMN
+ X4P_A__a_10_20n3
+ 0.00025p
Cw4 X4P_AB VSS 1f
Cw5 X4N_A X4P_A 0.5f
Cw6 X4N_A VSS 0.000001n
Cw7 I2P_A VSS 3f m=2
Cw8 I2N_A SUMP c = 4.5f
Cw9 SUMP SUMN 9f ; between the summing nodes
Rfloat0 X4N_A__a_5_5n1 0 1e15
Cw10 X4N_A__a_5_5n1 VSS 0.02p
.ends kcap
.end
