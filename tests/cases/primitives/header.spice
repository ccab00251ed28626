* Square-law stand-ins for the kit's 1.8 V transistors in the tests of the
* primitive decks, so that a test can work out each figure exactly.

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
m0 d g s b square_n w={w*1e-6} l={l*1e-6}
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1
m0 d g s b square_p w={w*1e-6} l={l*1e-6}
.ends sky130_fd_pr__pfet_01v8

.model square_n nmos level=1 vto=0.5 kp=200e-6 lambda=0.05 is=1e-30
.model square_p pmos level=1 vto=-0.9 kp=50e-6 lambda=0.08 is=1e-30
