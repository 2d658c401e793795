* ota: folded-cascode integrator amplifier
.subckt ota_amp inp inn outp outn ctl ctlnom ib vdd vss k=1

* reference diode, 10 uA
XMPR  ib  ib  vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74

* signal path: k copies, currents of one copy
* tail, 48 uA
XMPT1 cs  ib  vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 m={k} mult={k}
XMPT2 cs  ib  vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 m={k} mult={k}
XMPT3 cs  ib  vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 m={k} mult={k}
XMPT4 cs  ib  vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 m={k} mult={k}
XMPT5 cs  ib  vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 m={k} mult={k}

* input pair, 24 uA each, body on the common source
XM1   fa  inp cs  cs  sky130_fd_pr__pfet_01v8 w=48 l=0.5 ad=6.96 as=8.352 pd=50.9 ps=61.08 m={k} mult={k}
XM2   fb  inn cs  cs  sky130_fd_pr__pfet_01v8 w=48 l=0.5 ad=6.96 as=8.352 pd=50.9 ps=61.08 m={k} mult={k}

* folding sinks, 43 uA a side
XMN31 fa vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m={k} mult={k}
XMN32 fa vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m={k} mult={k}
XMN33 fa vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m={k} mult={k}
XMN34 fa vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m={k} mult={k}
XMN41 fb vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m={k} mult={k}
XMN42 fb vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m={k} mult={k}
XMN43 fb vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m={k} mult={k}
XMN44 fb vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m={k} mult={k}

* NMOS cascodes, 19 uA
XMN5  outn vbcn fa vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 m={k} mult={k}
XMN6  outp vbcn fb vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 m={k} mult={k}

* PMOS cascodes, 19 uA
XMP7  outn vbcp pa vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 m={k} mult={k}
XMP8  outp vbcp pb vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 m={k} mult={k}

* top sources, 6.5 uA fixed and 12.4 uA from the CMFB
* Each is four fingers of the replica's width: narrow devices do not scale
* with W, and the common mode follows the replica only if the fingers match.
XMP9A1 pa ib  vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m={k} mult={k}
XMP9A2 pa ib  vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m={k} mult={k}
XMP9A3 pa ib  vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m={k} mult={k}
XMP9A4 pa ib  vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m={k} mult={k}
XMP11A1 pa ctl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={k} mult={k}
XMP11A2 pa ctl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={k} mult={k}
XMP11A3 pa ctl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={k} mult={k}
XMP11A4 pa ctl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={k} mult={k}
XMP9B1 pb ib  vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m={k} mult={k}
XMP9B2 pb ib  vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m={k} mult={k}
XMP9B3 pb ib  vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m={k} mult={k}
XMP9B4 pb ib  vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m={k} mult={k}
XMP11B1 pb ctl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={k} mult={k}
XMP11B2 pb ctl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={k} mult={k}
XMP11B3 pb ctl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={k} mult={k}
XMP11B4 pb ctl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={k} mult={k}

* replica half-circuit at a quarter scale, 10 uA
* Its output drives its own controlled gate, so ctlnom is the control level
* at which sink, input and top currents balance. The CMFB refreshes toward
* ctlnom, which leaves the replica's mismatch as the only common-mode error.
* It does not scale with k: it works at the copies' densities.
XMRS  rf  vbn  vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMRC  ctlnom vbcn rf vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input-current replica, on a cascode so that its Vsd matches the tail's
XMRI  ri  ib   vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=2.417 as=2.417 pd=17.827 ps=17.827
XMRJ  rf  vbcp ri  vdd sky130_fd_pr__pfet_01v8 w=16.6 l=1 ad=2.407 as=3.611 pd=17.76 ps=26.64
XMRT  rp  ib   vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMRK  rp  ctlnom vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRP  ctlnom vbcp rp vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=2.9 pd=10.58 ps=21.16

* sink bias, 5 uA
XMPB1 vbn ib  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMNB  vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NMOS cascode bias, 5 uA, triode device below
XMPB2 vbcn ib  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMNC1 vbcn vbcn xn vss sky130_fd_pr__nfet_01v8 w=6.6 l=1 ad=0.957 as=1.914 pd=7.18 ps=14.36
XMNC2 xn  vbcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS cascode bias, 5 uA, triode device above
XMNB3 vbcp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPC1 vbcp vbcp yp vdd sky130_fd_pr__pfet_01v8 w=13.3 l=1 ad=2.571 as=2.571 pd=18.893 ps=18.893
XMPC2 yp  vbcp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* decoupling to vdd, PMOS gate capacitors
* A PMOS gate in inversion gives about 6 fF/um2 at ss_cold against the MIM's
* 2 fF/um2, and both nodes sit more than a threshold below vdd, to which
* their PMOS gates are referenced.
XMDI  vdd ib vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=2.9 as=4.35 pd=21.16 ps=31.74 m={5*k} mult={5*k}    $ 1.2 pF a copy (4.9 pF at k = 4) against each copy's 0.7 pF of tail and source gates, which meet the tail's moving drain
XMDN  vdd ctlnom vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m=8 mult=8    $ 0.98 pF: the replica's control level, about 30 kOhm to vdd, held against kicks from the bias lines
.ends ota_amp

.subckt ota_cmfb outp outn ctl ctlnom cm cmb cms cmsb vocm vdd vss wn=0.42 wp=1

* main capacitors Cc, one unit a side
XCcp1 outp ctl sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
XCcn1 outn ctl sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

* refresh capacitors Cs, five units a side
XCsp1 ap bp sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
XCsp2 ap bp sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
XCsp3 ap bp sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
XCsp4 ap bp sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
XCsp5 ap bp sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
XCsn1 an bn sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
XCsn2 an bn sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
XCsn3 an bn sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
XCsn4 an bn sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
XCsn5 an bn sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

* switches, precharge on cms and connect on cm
* The output side's connect switches take wn and wp. At 1.62 V and -40 C
* the outputs sit in the switches' dead band: minimum switches left the high
* output's refresh unsettled, so v1's common mode followed its differential
* swing, and four and eight times the minimum settled it only slowly across
* branch 4's transfer. Integrator 1 takes 6.72 and 16 um. The other switches
* stay at the minimum, since their channel charge lands on the control node
* or the refresh's reference and sets the common-mode error left.
XS1n ap cms vocm   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1p ap cmsb vocm   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2n bp cms ctlnom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2p bp cmsb ctlnom vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3n an cms vocm   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3p an cmsb vocm   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4n bn cms ctlnom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4p bn cmsb ctlnom vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5n ap cm  outp   vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XS5p ap cmb outp   vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XS6n bp cm  ctl    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS6p bp cmb ctl    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS7n an cm  outn   vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XS7p an cmb outn   vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XS8n bn cm  ctl    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS8p bn cmb ctl    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ota_cmfb

.subckt ota inp inn outp outn cm cmb cms cmsb vocm ib vdd vss k=1 wn=0.42 wp=1

* amplifier and CMFB apart, so that a bench can open the common-mode loop
XA inp inn outp outn ctl ctlnom ib vdd vss ota_amp k={k}
XC outp outn ctl ctlnom cm cmb cms cmsb vocm vdd vss ota_cmfb wn={wn} wp={wp}
.ends ota
