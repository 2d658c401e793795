* Worst branch first: branch 2 couples 0.4 fF, branch 4 0.2 fF
.subckt int1_core
C1 r2p l1p 0.4f
C2 r4p l5p 0.2f
C3 r1p vss 1f
C4 r1n vss 1f
C5 r2n vss 1f
C6 r3p vss 1f
C7 r3n vss 1f
C8 r4n vss 1f
C9 r5p vss 1f
C10 r5n vss 1f
C11 rdp vss 1f
C12 rdn vss 1f
.ends int1_core
