* A core from before DAC1 was drawn: no rdp or rdn
.subckt int1_core
C1 r1p vss 1f
C2 r1n vss 1f
C3 r2p vss 1f
C4 r2n vss 1f
C5 r3p vss 1f
C6 r3n vss 1f
C7 r4p vss 1f
C8 r4n vss 1f
C9 r5p vss 1f
C10 r5n vss 1f
.ends int1_core
