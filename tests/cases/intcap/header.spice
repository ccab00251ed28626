* This header is a stand-in for the kit's models in the coefficient tests.
.param sw_cap_mim_ca = 2e-15
.param sw_cap_mim_dw = 1.5e-07

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c1 c0 c1 {sw_cap_mim_ca*(w+sw_cap_mim_dw*1e6)*(l+sw_cap_mim_dw*1e6)}
.ends sky130_fd_pr__cap_mim_m3_1
