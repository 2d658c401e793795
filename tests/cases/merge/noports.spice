* merge_fingers test input without ports
.subckt core
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=2 l=0.15
.ends
