* merge_fingers test schematic
.subckt core a
+ b g vss
XN a g b vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
.ends
