Xdummy VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=12

* x4p, 10.5 fF over two pieces, with one capacitor between its own pieces
Cw1 X4P_A VSS 6f
Rw1 X4P_A X4P_A__n1 2.5
Cw2 X4P_A__n1 VCM 4e-15
cw3 X4P_A__n1
+ SUMP 0.5fF
Cw4 X4P_A X4P_A__n1 3f

* x4n, 25 fF
Cw5 X4N_A VSS 0.0125p m=2

* i2p, 5 fF
CW6 VSS I2P_A 5e-15

* i2n, 40 fF over two pieces
Cw7 I2N_A VSS 30f
Rw2 I2N_A I2N_A__n2 1
Cw8 I2N_A__n2 VCM c=10f

* off node A
Cw9 SUMP VSS 20f

* the reference into SUMN, 2 fF more than into SUMP
Cw10 XN SUMN 2f
