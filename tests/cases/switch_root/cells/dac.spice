* dac: test case
.subckt dac d db t tb s sb se sump sumn refp refn vcmi vdd vss n=4 cu=3.7
XPNp lp refn hp hpb vdd vss tgate wn={0.4*n} wp={0.4*n}
XPPn refp ln hp hpb vss tgwell wn={0.4*n}
+ wp={0.8*n}
XCp rp lp sky130_fd_pr__cap_mim_m3_1 w={cu} l={cu} m={n}
.ends dac
