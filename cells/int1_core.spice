* int1_core: first integrator, drawn core
* Written by scripts/gen_int1_core.py (make cells); edit the script, not this file.
.subckt int1_core
+ inp inn t1 t1b s1 s1b se1 t2 t2b s2 s2b se2 t3 t3b s3 s3b se3 t4 t4b s4 s4b
+ se4 t5 t5b s5 s5b se5 rst rstb cm cmb cms cmsb sump sumn outp outn vcmi vocm
+ ib vdd vss

* branch 1, 13 Cu
XS1p inp l1p s1 s1b vdd vss tgate wn=20.8 wp=31.2
XE1p r1p se1 vcmi vss sky130_fd_pr__nfet_01v8 w=3.12 l=0.15 ad=0.905 as=0.905 pd=6.82 ps=6.82
XR1p r1p t1 sump vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=0.754 as=1.508 pd=5.78 ps=11.56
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
XC1p13 r1p l1p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XS1n inn l1n s1 s1b vdd vss tgate wn=20.8 wp=31.2
XE1n r1n se1 vcmi vss sky130_fd_pr__nfet_01v8 w=3.12 l=0.15 ad=0.905 as=0.905 pd=6.82 ps=6.82
XR1n r1n t1 sumn vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=0.754 as=1.508 pd=5.78 ps=11.56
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
XC1n13 r1n l1n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XT1 l1p l1n t1 t1b vdd vss tgate wn=3.9 wp=3.9

* branch 2, 16 Cu, cross-coupled
XS2p inn l2p s2 s2b vdd vss tgate wn=25.6 wp=38.4
XE2p r2p se2 vcmi vss sky130_fd_pr__nfet_01v8 w=3.84 l=0.15 ad=1.114 as=1.114 pd=8.26 ps=8.26
XR2p r2p t2 sump vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 ad=0.928 as=1.856 pd=6.98 ps=13.96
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
XC2p16 r2p l2p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XS2n inp l2n s2 s2b vdd vss tgate wn=25.6 wp=38.4
XE2n r2n se2 vcmi vss sky130_fd_pr__nfet_01v8 w=3.84 l=0.15 ad=1.114 as=1.114 pd=8.26 ps=8.26
XR2n r2n t2 sumn vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 ad=0.928 as=1.856 pd=6.98 ps=13.96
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
XC2n16 r2n l2n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XT2 l2p l2n t2 t2b vdd vss tgate wn=4.8 wp=4.8

* branch 3, 31 Cu
XS3p inp l3p s3 s3b vdd vss tgate wn=49.6 wp=74.4
XE3p r3p se3 vcmi vss sky130_fd_pr__nfet_01v8 w=7.44 l=0.15 ad=1.079 as=2.158 pd=8.02 ps=16.04
XR3p r3p t3 sump vss sky130_fd_pr__nfet_01v8 w=12.4 l=0.15 ad=2.397 as=2.397 pd=17.693 ps=17.693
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
XC3p31 r3p l3p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XS3n inn l3n s3 s3b vdd vss tgate wn=49.6 wp=74.4
XE3n r3n se3 vcmi vss sky130_fd_pr__nfet_01v8 w=7.44 l=0.15 ad=1.079 as=2.158 pd=8.02 ps=16.04
XR3n r3n t3 sumn vss sky130_fd_pr__nfet_01v8 w=12.4 l=0.15 ad=2.397 as=2.397 pd=17.693 ps=17.693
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
XC3n31 r3n l3n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XT3 l3p l3n t3 t3b vdd vss tgate wn=9.3 wp=9.3

* branch 4, 16 Cu, cross-coupled
XS4p inn l4p s4 s4b vdd vss tgate wn=25.6 wp=38.4
XE4p r4p se4 vcmi vss sky130_fd_pr__nfet_01v8 w=3.84 l=0.15 ad=1.114 as=1.114 pd=8.26 ps=8.26
XR4p r4p t4 sump vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 ad=0.928 as=1.856 pd=6.98 ps=13.96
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
XC4p16 r4p l4p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XS4n inp l4n s4 s4b vdd vss tgate wn=25.6 wp=38.4
XE4n r4n se4 vcmi vss sky130_fd_pr__nfet_01v8 w=3.84 l=0.15 ad=1.114 as=1.114 pd=8.26 ps=8.26
XR4n r4n t4 sumn vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 ad=0.928 as=1.856 pd=6.98 ps=13.96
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
XC4n16 r4n l4n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XT4 l4p l4n t4 t4b vdd vss tgate wn=4.8 wp=4.8

* branch 5, 13 Cu
XS5p inp l5p s5 s5b vdd vss tgate wn=20.8 wp=31.2
XE5p r5p se5 vcmi vss sky130_fd_pr__nfet_01v8 w=3.12 l=0.15 ad=0.905 as=0.905 pd=6.82 ps=6.82
XR5p r5p t5 sump vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=0.754 as=1.508 pd=5.78 ps=11.56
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
XC5p13 r5p l5p sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XS5n inn l5n s5 s5b vdd vss tgate wn=20.8 wp=31.2
XE5n r5n se5 vcmi vss sky130_fd_pr__nfet_01v8 w=3.12 l=0.15 ad=0.905 as=0.905 pd=6.82 ps=6.82
XR5n r5n t5 sumn vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=0.754 as=1.508 pd=5.78 ps=11.56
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
XC5n13 r5n l5n sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XT5 l5p l5n t5 t5b vdd vss tgate wn=3.9 wp=3.9

* Ci1, 125 Cu a side as 5 plates of 26.74 um: the same capacitance as 125 units
XCIp1 sump outp sky130_fd_pr__cap_mim_m3_1 w=26.74 l=26.74
XCIp2 sump outp sky130_fd_pr__cap_mim_m3_1 w=26.74 l=26.74
XCIp3 sump outp sky130_fd_pr__cap_mim_m3_1 w=26.74 l=26.74
XCIp4 sump outp sky130_fd_pr__cap_mim_m3_1 w=26.74 l=26.74
XCIp5 sump outp sky130_fd_pr__cap_mim_m3_1 w=26.74 l=26.74
XCIn1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=26.74 l=26.74
XCIn2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=26.74 l=26.74
XCIn3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=26.74 l=26.74
XCIn4 sumn outn sky130_fd_pr__cap_mim_m3_1 w=26.74 l=26.74
XCIn5 sumn outn sky130_fd_pr__cap_mim_m3_1 w=26.74 l=26.74

* reset
XQSp sump rst vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQSn sumn rst vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQO outp outn rst rstb vdd vss tgate wn=4 wp=4

* amplifier, inverting input on sump: a non-inverting integrator
XOTA sumn sump outp outn cm cmb cms cmsb vocm ib vdd vss ota k=4

* estimated wiring, dropped once drawn
* plates: 8 um of met3 or met4 a unit at 0.1 fF/um, and 50 um to the switches
CWL1p l1p vss 15.4f
CWR1p r1p vss 15.4f
CWL1n l1n vss 15.4f
CWR1n r1n vss 15.4f
CWL2p l2p vss 17.8f
CWR2p r2p vss 17.8f
CWL2n l2n vss 17.8f
CWR2n r2n vss 17.8f
CWL3p l3p vss 29.8f
CWR3p r3p vss 29.8f
CWL3n l3n vss 29.8f
CWR3n r3n vss 29.8f
CWL4p l4p vss 17.8f
CWR4p r4p vss 17.8f
CWL4n l4n vss 17.8f
CWR4n r4n vss 17.8f
CWL5p l5p vss 15.4f
CWR5p r5p vss 15.4f
CWL5n l5n vss 15.4f
CWR5n r5n vss 15.4f
* phase lines: 150 um of met1 across the array to each branch's switches at 0.1 fF/um
CWGt1 t1 vss 15f
CWGt1b t1b vss 15f
CWGs1 s1 vss 15f
CWGs1b s1b vss 15f
CWGse1 se1 vss 15f
CWGt2 t2 vss 15f
CWGt2b t2b vss 15f
CWGs2 s2 vss 15f
CWGs2b s2b vss 15f
CWGse2 se2 vss 15f
CWGt3 t3 vss 15f
CWGt3b t3b vss 15f
CWGs3 s3 vss 15f
CWGs3b s3b vss 15f
CWGse3 se3 vss 15f
CWGt4 t4 vss 15f
CWGt4b t4b vss 15f
CWGs4 s4 vss 15f
CWGs4b s4b vss 15f
CWGse4 se4 vss 15f
CWGt5 t5 vss 15f
CWGt5b t5b vss 15f
CWGs5 s5 vss 15f
CWGs5b s5b vss 15f
CWGse5 se5 vss 15f
CWGcm cm vss 15f
CWGcmb cmb vss 15f
CWGcms cms vss 15f
CWGcmsb cmsb vss 15f
* summing nodes: about 500 um of met2 from five branches, Ci1 and the OTA at 0.2 fF/um
CWSp sump vss 100f
CWSn sumn vss 100f
* outputs: Ci1's plates, the CMFB and the line to integrator 2, about 100 fF
CWOp outp vss 100f
CWOn outn vss 100f
.ends int1_core
