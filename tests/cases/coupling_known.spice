* Known answer for scripts/coupling.py: branch 1 is over budget
* branch 1: gross 0.3 + 0.1 + 0.2 = 0.6 fF, differential (0.3 - 0.1 + 0.2) / 2 = 0.2 fF
* branch 2: gross 0.05 fF, differential -0.025 fF; sump wiring 50 + 20 = 70 fF
* DAC1: gross 0.2 fF, differential -0.1 fF; branch 5 to DAC1's plate: 0.15 fF, 0.075 fF
.subckt int1_core r1p r1n r2p r2n r3p r3n r4p r4n r5p r5n rdp rdn sump sumn vss
C1 r1p l2p 0.3f
C2 l2n r1p 1e-16
C3 r1n l3n 2.0e-16
C4 r2p l1n 0.05f
C5 r1p r2p 1f
C6 r1p l1p 58f
C7 r3p vss 1f
C8 r4p vss 1f
C9 r5p vss 1f
C10 r1n vss 1f
C11 r2n vss 1f
C12 r3n vss 1f
C13 r4n vss 1f
C14 r5n vss 1f
C15 sump vss 50f
C16 sump outp 20f
C17 sumn vss 30f
C18 rdp l2n 0.2f
C19 rdn vss 1f
C20 r5p ldp 0.15f
.ends int1_core
