* merge_fingers test input: three fingers of one switch, the middle one drawn
* the other way round, one finger of another length, a capacitor
.subckt core a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=2 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=5 pd=12 as=0 ps=0 w=2 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=2 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=2 ps=6 w=2 l=0.5
X4 a b sky130_fd_pr__cap_mim_m3_1 l=5.2 w=5.2
C0 a vss 1.5f
.ends
