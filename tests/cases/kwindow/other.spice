.subckt kbank SUMP SUMN
Cw0 SUMP SUMN 1.5f
.ends kbank
