* merge_fingers test input: two fingers of a decoupling device, one carrying
* its supply's whole diffusion with Magic's scale suffixes
.subckt core vdd g
X0 vdd g vdd vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.29 as=264.85101 ps=1.87704k w=20 l=2
X1 vdd g vdd vdd sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=0 ps=0 w=20 l=2
.ends
