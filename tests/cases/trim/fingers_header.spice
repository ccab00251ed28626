* Level-1 stand-ins for the kit's 1.8 V transistors, with the kit's
* parameters and junctions that follow ad, as, pd and ps, so that merged
* fingers can be checked against the same fingers apart.
.param vdd=1.8

.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1 w=1 l=1 ad=0 as=0 pd=0 ps=0
m0 d g s b standin_n w={w*1e-6} l={l*1e-6} ad={ad*1e-12} as={as*1e-12} pd={pd*1e-6} ps={ps*1e-6}
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b mult=1 w=1 l=1 ad=0 as=0 pd=0 ps=0
m0 d g s b standin_p w={w*1e-6} l={l*1e-6} ad={ad*1e-12} as={as*1e-12} pd={pd*1e-6} ps={ps*1e-6}
.ends sky130_fd_pr__pfet_01v8

.model standin_n nmos level=1 vto=0.4 kp=200e-6 is=1e-30 cj=1e-3 mj=0.5 pb=0.8 cjsw=1e-10 mjsw=0.33
.model standin_p pmos level=1 vto=-0.4 kp=100e-6 is=1e-30 cj=1e-3 mj=0.5 pb=0.8 cjsw=1e-10 mjsw=0.33
