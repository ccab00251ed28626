.subckt kcap SUMP SUMN XP XN VCM VSS X4P_A
.include parasitics.spice
.ends kcap
