* MIM unit stand-in: 2 fF/um2, no edge term
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c1 c0 c1 {2e-15*w*l}
.ends sky130_fd_pr__cap_mim_m3_1
