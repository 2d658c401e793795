* int1_core: test case with the real cell's shape
.subckt int1_core inp inn t1 vss
XS1p inp l1p s1 s1b vdd vss tgate wn=10.4 wp=15.6
XC1p00 r1p l1p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC1p01 r1p l1p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC1p02 r1p l1p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC1p03 r1p l1p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC1p04 r1p l1p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC1p05 r1p l1p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC1p06 r1p l1p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC1p07 r1p l1p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC1p08 r1p l1p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC1p09 r1p l1p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC1p10 r1p l1p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC1p11 r1p l1p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC1p12 r1p l1p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XS1n inp l1n s1 s1b vdd vss tgate wn=10.4 wp=15.6
XC1n00 r1n l1n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC1n01 r1n l1n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC1n02 r1n l1n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC1n03 r1n l1n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC1n04 r1n l1n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC1n05 r1n l1n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC1n06 r1n l1n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC1n07 r1n l1n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC1n08 r1n l1n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC1n09 r1n l1n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC1n10 r1n l1n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC1n11 r1n l1n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC1n12 r1n l1n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XT1 l1p l1n t1 t1b vdd vss tgate wn=3.9 wp=3.9
XS2p inp l2p s2 s2b vdd vss tgate wn=12.8 wp=19.2
XC2p00 r2p l2p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC2p01 r2p l2p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC2p02 r2p l2p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC2p03 r2p l2p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC2p04 r2p l2p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC2p05 r2p l2p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC2p06 r2p l2p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC2p07 r2p l2p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC2p08 r2p l2p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC2p09 r2p l2p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC2p10 r2p l2p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC2p11 r2p l2p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC2p12 r2p l2p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC2p13 r2p l2p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC2p14 r2p l2p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC2p15 r2p l2p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XS2n inp l2n s2 s2b vdd vss tgate wn=12.8 wp=19.2
XC2n00 r2n l2n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC2n01 r2n l2n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC2n02 r2n l2n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC2n03 r2n l2n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC2n04 r2n l2n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC2n05 r2n l2n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC2n06 r2n l2n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC2n07 r2n l2n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC2n08 r2n l2n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC2n09 r2n l2n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC2n10 r2n l2n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC2n11 r2n l2n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC2n12 r2n l2n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC2n13 r2n l2n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC2n14 r2n l2n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC2n15 r2n l2n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XT2 l2p l2n t2 t2b vdd vss tgate wn=4.8 wp=4.8
XS3p inp l3p s3 s3b vdd vss tgate wn=24.8 wp=37.2
XC3p00 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3p01 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3p02 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3p03 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3p04 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3p05 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3p06 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3p07 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3p08 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3p09 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3p10 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3p11 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3p12 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3p13 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3p14 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3p15 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3p16 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3p17 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3p18 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3p19 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3p20 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3p21 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3p22 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3p23 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3p24 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3p25 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3p26 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3p27 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3p28 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3p29 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3p30 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XS3n inp l3n s3 s3b vdd vss tgate wn=24.8 wp=37.2
XC3n00 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3n01 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3n02 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3n03 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3n04 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3n05 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3n06 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3n07 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3n08 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3n09 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3n10 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3n11 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3n12 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3n13 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3n14 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3n15 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3n16 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3n17 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3n18 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3n19 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3n20 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3n21 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3n22 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3n23 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3n24 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3n25 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3n26 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3n27 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3n28 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3n29 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC3n30 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XT3 l3p l3n t3 t3b vdd vss tgate wn=9.3 wp=9.3
XS4p inp l4p s4 s4b vdd vss tgate wn=12.8 wp=19.2
XC4p00 r4p l4p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC4p01 r4p l4p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC4p02 r4p l4p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC4p03 r4p l4p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC4p04 r4p l4p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC4p05 r4p l4p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC4p06 r4p l4p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC4p07 r4p l4p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC4p08 r4p l4p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC4p09 r4p l4p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC4p10 r4p l4p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC4p11 r4p l4p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC4p12 r4p l4p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC4p13 r4p l4p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC4p14 r4p l4p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC4p15 r4p l4p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XS4n inp l4n s4 s4b vdd vss tgate wn=12.8 wp=19.2
XC4n00 r4n l4n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC4n01 r4n l4n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC4n02 r4n l4n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC4n03 r4n l4n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC4n04 r4n l4n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC4n05 r4n l4n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC4n06 r4n l4n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC4n07 r4n l4n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC4n08 r4n l4n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC4n09 r4n l4n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC4n10 r4n l4n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC4n11 r4n l4n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC4n12 r4n l4n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC4n13 r4n l4n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC4n14 r4n l4n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC4n15 r4n l4n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XT4 l4p l4n t4 t4b vdd vss tgate wn=4.8 wp=4.8
XS5p inp l5p s5 s5b vdd vss tgate wn=10.4 wp=15.6
XC5p00 r5p l5p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC5p01 r5p l5p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC5p02 r5p l5p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC5p03 r5p l5p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC5p04 r5p l5p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC5p05 r5p l5p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC5p06 r5p l5p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC5p07 r5p l5p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC5p08 r5p l5p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC5p09 r5p l5p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC5p10 r5p l5p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC5p11 r5p l5p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC5p12 r5p l5p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XS5n inp l5n s5 s5b vdd vss tgate wn=10.4 wp=15.6
XC5n00 r5n l5n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC5n01 r5n l5n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC5n02 r5n l5n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC5n03 r5n l5n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC5n04 r5n l5n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC5n05 r5n l5n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC5n06 r5n l5n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC5n07 r5n l5n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC5n08 r5n l5n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC5n09 r5n l5n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC5n10 r5n l5n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC5n11 r5n l5n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XC5n12 r5n l5n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XT5 l5p l5n t5 t5b vdd vss tgate wn=3.9 wp=3.9
XDPNp ldp refn hp hpb vdd vss tgate wn=10 wp=10
XDPPnN refp hp ldn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
XDPPnP refp hpb ldn refp sky130_fd_pr__pfet_01v8 w=20 l=0.15
XCDp01 rdp ldp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDp02 rdp ldp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDp03 rdp ldp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDp04 rdp ldp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDp05 rdp ldp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDp06 rdp ldp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDp07 rdp ldp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDp08 rdp ldp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDp09 rdp ldp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDp10 rdp ldp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDp11 rdp ldp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDp12 rdp ldp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDp13 rdp ldp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDp14 rdp ldp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDp15 rdp ldp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDp16 rdp ldp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDp17 rdp ldp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDp18 rdp ldp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDp19 rdp ldp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDp20 rdp ldp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDp21 rdp ldp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDp22 rdp ldp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDp23 rdp ldp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDp24 rdp ldp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDp25 rdp ldp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
.ends int1_core
