* int1_core: first integrator, drawn core
* Written by scripts/gen_int1_core.py (make cells); edit the script, not this file.
.subckt int1_core
+ inp inn t1 t1b s1 s1b se1 t2 t2b s2 s2b se2 t3 t3b s3 s3b se3 t4 t4b s4 s4b
+ se4 t5 t5b s5 s5b se5 rst rstb cm cmb cms cmsb sump sumn outp outn vcmi vocm
+ ib vdd vss td tdb sd sdb sed d db refp refn vcm

* The five branches' switches are sized a unit: 1.6/2.4 um input TG (n/p), 0.24 um
* early switch, 0.4 um transfer switch and 0.3 um left-plate short for each
* unit, so that every branch has the same Ron*C and settles in the same
* share of its window.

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

* DAC1, 25 Cu a side
* Take the reference while tracking, not in transfer: REFP sits in the
* switches' dead band at ss_cold. The transfer only shorts the two left
* plates, which meet at VCM.
* gating, hp = sd.d and hn = sd.db, 1 um gates: they drive only the inverters below
XDNA1 hpb0 sd x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNA2 x1 d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPA1 hpb0 sd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPA2 hpb0 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNB1 hnb0 sd x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNB2 x2 db vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPB1 hnb0 sd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPB2 hnb0 db vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate drivers of the precharge switches
XDNhp hp hpb0 vss vss sky130_fd_pr__nfet_01v8 w=3.95 l=0.15 ad=1.145 as=1.145 pd=8.48 ps=8.48
XDPhp hp hpb0 vdd vdd sky130_fd_pr__pfet_01v8 w=7.9 l=0.15 ad=1.145 as=2.291 pd=8.48 ps=16.96
XDNhpb hpb hp vss vss sky130_fd_pr__nfet_01v8 w=3.95 l=0.15 ad=1.145 as=1.145 pd=8.48 ps=8.48
XDPhpb hpb hp vdd vdd sky130_fd_pr__pfet_01v8 w=7.9 l=0.15 ad=1.145 as=2.291 pd=8.48 ps=16.96
XDNhn hn hnb0 vss vss sky130_fd_pr__nfet_01v8 w=3.95 l=0.15 ad=1.145 as=1.145 pd=8.48 ps=8.48
XDPhn hn hnb0 vdd vdd sky130_fd_pr__pfet_01v8 w=7.9 l=0.15 ad=1.145 as=2.291 pd=8.48 ps=16.96
XDNhnb hnb hn vss vss sky130_fd_pr__nfet_01v8 w=3.95 l=0.15 ad=1.145 as=1.145 pd=8.48 ps=8.48
XDPhnb hnb hn vdd vdd sky130_fd_pr__pfet_01v8 w=7.9 l=0.15 ad=1.145 as=2.291 pd=8.48 ps=16.96
* reference precharge
* The REFP switches' PMOS sit in a well of their own on REFP: no body effect.
* The well's junction to the substrate hangs on REFP, a driven pin, and
* this cell leaves it out.
* Near REFP their NMOS is off at ss_cold and the PMOS alone ends the
* precharge, close to its threshold: at the dac cell's width it ended 0.8 mV
* short of REFP in 400 ns, so it is 3.8 times as wide, 30 fingers of 5 um.
XDPNp ldp refn hp hpb vdd vss tgate wn=19.75 wp=19.75
XDPPnN refp hp ldn vss sky130_fd_pr__nfet_01v8 w=19.75 l=0.15 ad=2.864 as=4.296 pd=20.91 ps=31.365
XDPPnP refp hpb ldn refp sky130_fd_pr__pfet_01v8 w=150 l=0.15 ad=21.75 as=23.2 pd=158.7 ps=169.28
XDNNn ldn refn hn hnb vdd vss tgate wn=19.75 wp=19.75
XDNPpN refp hn ldp vss sky130_fd_pr__nfet_01v8 w=19.75 l=0.15 ad=2.864 as=4.296 pd=20.91 ps=31.365
XDNPpP refp hnb ldp refp sky130_fd_pr__pfet_01v8 w=150 l=0.15 ad=21.75 as=23.2 pd=158.7 ps=169.28
* transfer, left plates shorted
XDTL ldp ldn td tdb vdd vss tgate wn=14.81 wp=14.81
* Hold the shorted left plates at VCM in transfer. The references' midpoint
* is VCM, so only the precharge switches' injected charge flows, and the
* summing nodes' common mode is pulled to VCMI through DAC1 every period;
* with the plates floating it climbed 53 mV over VCMI at tt. The switches
* carry common-mode charge only, which 1 um settles in a few ns.
XDVp ldp td vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDVn ldn td vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* right plates
XDEp rdp sed vcmi vss sky130_fd_pr__nfet_01v8 w=5.93 l=0.15 ad=0.86 as=1.72 pd=6.51 ps=13.02
XDTp rdp td sump vss sky130_fd_pr__nfet_01v8 w=9.88 l=0.15 ad=1.433 as=2.865 pd=10.46 ps=20.92
XDEn rdn sed vcmi vss sky130_fd_pr__nfet_01v8 w=5.93 l=0.15 ad=0.86 as=1.72 pd=6.51 ps=13.02
XDTn rdn td sumn vss sky130_fd_pr__nfet_01v8 w=9.88 l=0.15 ad=1.433 as=2.865 pd=10.46 ps=20.92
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
XCDn01 rdn ldn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDn02 rdn ldn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDn03 rdn ldn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDn04 rdn ldn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDn05 rdn ldn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDn06 rdn ldn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDn07 rdn ldn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDn08 rdn ldn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDn09 rdn ldn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDn10 rdn ldn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDn11 rdn ldn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDn12 rdn ldn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDn13 rdn ldn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDn14 rdn ldn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDn15 rdn ldn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDn16 rdn ldn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDn17 rdn ldn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDn18 rdn ldn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDn19 rdn ldn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDn20 rdn ldn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDn21 rdn ldn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDn22 rdn ldn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDn23 rdn ldn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDn24 rdn ldn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCDn25 rdn ldn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2

* Ci1, 125 Cu a side in the array's second block
XCIp001 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp002 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp003 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp004 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp005 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp006 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp007 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp008 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp009 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp010 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp011 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp012 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp013 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp014 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp015 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp016 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp017 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp018 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp019 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp020 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp021 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp022 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp023 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp024 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp025 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp026 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp027 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp028 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp029 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp030 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp031 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp032 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp033 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp034 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp035 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp036 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp037 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp038 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp039 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp040 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp041 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp042 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp043 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp044 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp045 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp046 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp047 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp048 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp049 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp050 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp051 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp052 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp053 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp054 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp055 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp056 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp057 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp058 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp059 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp060 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp061 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp062 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp063 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp064 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp065 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp066 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp067 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp068 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp069 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp070 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp071 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp072 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp073 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp074 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp075 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp076 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp077 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp078 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp079 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp080 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp081 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp082 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp083 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp084 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp085 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp086 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp087 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp088 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp089 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp090 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp091 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp092 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp093 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp094 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp095 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp096 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp097 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp098 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp099 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp100 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp101 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp102 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp103 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp104 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp105 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp106 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp107 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp108 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp109 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp110 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp111 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp112 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp113 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp114 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp115 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp116 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp117 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp118 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp119 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp120 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp121 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp122 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp123 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp124 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIp125 sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn001 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn002 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn003 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn004 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn005 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn006 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn007 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn008 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn009 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn010 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn011 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn012 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn013 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn014 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn015 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn016 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn017 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn018 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn019 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn020 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn021 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn022 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn023 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn024 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn025 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn026 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn027 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn028 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn029 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn030 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn031 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn032 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn033 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn034 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn035 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn036 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn037 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn038 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn039 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn040 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn041 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn042 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn043 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn044 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn045 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn046 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn047 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn048 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn049 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn050 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn051 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn052 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn053 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn054 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn055 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn056 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn057 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn058 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn059 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn060 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn061 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn062 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn063 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn064 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn065 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn066 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn067 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn068 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn069 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn070 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn071 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn072 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn073 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn074 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn075 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn076 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn077 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn078 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn079 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn080 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn081 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn082 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn083 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn084 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn085 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn086 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn087 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn088 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn089 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn090 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn091 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn092 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn093 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn094 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn095 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn096 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn097 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn098 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn099 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn100 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn101 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn102 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn103 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn104 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn105 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn106 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn107 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn108 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn109 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn110 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn111 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn112 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn113 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn114 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn115 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn116 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn117 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn118 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn119 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn120 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn121 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn122 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn123 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn124 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
XCIn125 sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2

* reset: the shorts are held for four whole periods (2 us), so 2 and 4 um suffice
XQSp sump rst vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQSn sumn rst vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQO outp outn rst rstb vdd vss tgate wn=4 wp=4

* amplifier, inverting input on sump: a non-inverting integrator
XOTA sumn sump outp outn cm cmb cms cmsb vocm ib vdd vss ota k=4 wn=6.72 wp=16
.ends int1_core
