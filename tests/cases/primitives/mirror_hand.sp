* one finger of each side of nmirror_1to4 at tt, for the hand check of the mirror bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* reference finger at half of the 20 uA, output finger at 0.9 V
iref d_ref 0 -10u
xref d_ref d_ref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 m=1
xout d_out d_ref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 m=1
vout d_out 0 0.9

.control
op
let vgs = v(d_ref)
let id_ref = @m.xref.msky130_fd_pr__nfet_01v8[id]
let gds_ref = @m.xref.msky130_fd_pr__nfet_01v8[gds]
let id_out = @m.xout.msky130_fd_pr__nfet_01v8[id]
let gds_out = @m.xout.msky130_fd_pr__nfet_01v8[gds]
print vgs id_ref gds_ref id_out gds_out
.endc
.end
