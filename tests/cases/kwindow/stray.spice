.subckt kcap SUMP SUMN XP XN VCM VSS X4P_A
Cw0 X4P_A VSS 1.5f
1w0 X4P_A VSS 1.5f
.ends kcap
