* Garbled: a capacitor value that is not a number
.subckt int1_core
C1 r1p l2p 0.3q
C2 r1n vss
.ends int1_core
