* Worst source last: DAC1 couples 0.4 + 0.3 fF, branch 2 0.2 fF
.subckt int1_core
C1 r2p l1p 0.2f
C2 rdp l3p 0.4f
C3 rdn l3n 0.3f
C4 r1p vss 1f
C5 r1n vss 1f
C6 r2n vss 1f
C7 r3p vss 1f
C8 r3n vss 1f
C9 r4p vss 1f
C10 r4n vss 1f
C11 r5p vss 1f
C12 r5n vss 1f
.ends int1_core
