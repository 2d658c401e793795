* merge_fingers test input: a junction with an unknown suffix
.subckt core vdd g
X0 vdd g vdd vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.29 as=264.85101 ps=1.87704x w=20 l=2
.ends
