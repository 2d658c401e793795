* merge_fingers test input with two cells: fingers of different cells must
* never be merged, so the script refuses the file
.subckt core a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=2 l=0.15
.ends
.subckt other a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=2 l=0.15
.ends
