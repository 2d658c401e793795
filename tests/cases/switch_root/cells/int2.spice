* int2: test case
.subckt int2_input v1p v1n t tb s sb se
XSp v1p lp s sb vss tgwell wn=16 wp=40    $ comment
XCSp rp lp sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 m=10
.ends int2_input
