* dac: single-bit feedback DAC
.subckt dac d db t tb s sb se sump sumn refp refn vcmi vdd vss n=25 cu=3.7

* Take the reference while tracking, not in transfer: REFP sits in the
* switches' dead band at ss_cold. The transfer only shorts the two left
* plates, which meet at VCM. d is settled about 240 ns before se opens.

* unit area over the 3.7 um unit's
.param su={cu*cu/13.69}

* junction areas, fingers of at most 5 um
.func nfg(w) {max(1, ceil(w/5 - 1e-9))}
.func jad(w) {ceil(nfg(w)/2)*w/nfg(w)*0.29}
.func jas(w) {(nfg(w) + 1 - ceil(nfg(w)/2))*w/nfg(w)*0.29}
.func jpd(w) {ceil(nfg(w)/2)*2*(w/nfg(w) + 0.29)}
.func jps(w) {(nfg(w) + 1 - ceil(nfg(w)/2))*2*(w/nfg(w) + 0.29)}

* switch widths, scaled with the unit's area
.param wgn={max(0.42, 0.08*n*su)}
.param wgp={max(0.42, 0.16*n*su)}
.param we={0.12*n*su}
.param wt={0.2*n*su}

* gating, hp = s.d and hn = s.db
XNA1 hpb0 s  x1  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA2 x1   d  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA1 hpb0 s  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA2 hpb0 d  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB1 hnb0 s  x2  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2 x2   db vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB1 hnb0 s  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB2 hnb0 db vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate drivers of the precharge switches
XNI1 hp  hpb0 vss vss sky130_fd_pr__nfet_01v8 w={wgn} l=0.15 ad={jad(wgn)} as={jas(wgn)} pd={jpd(wgn)} ps={jps(wgn)}
XPI1 hp  hpb0 vdd vdd sky130_fd_pr__pfet_01v8 w={wgp} l=0.15 ad={jad(wgp)} as={jas(wgp)} pd={jpd(wgp)} ps={jps(wgp)}
XNJ1 hpb hp   vss vss sky130_fd_pr__nfet_01v8 w={wgn} l=0.15 ad={jad(wgn)} as={jas(wgn)} pd={jpd(wgn)} ps={jps(wgn)}
XPJ1 hpb hp   vdd vdd sky130_fd_pr__pfet_01v8 w={wgp} l=0.15 ad={jad(wgp)} as={jas(wgp)} pd={jpd(wgp)} ps={jps(wgp)}
XNI2 hn  hnb0 vss vss sky130_fd_pr__nfet_01v8 w={wgn} l=0.15 ad={jad(wgn)} as={jas(wgn)} pd={jpd(wgn)} ps={jps(wgn)}
XPI2 hn  hnb0 vdd vdd sky130_fd_pr__pfet_01v8 w={wgp} l=0.15 ad={jad(wgp)} as={jas(wgp)} pd={jpd(wgp)} ps={jps(wgp)}
XNJ2 hnb hn   vss vss sky130_fd_pr__nfet_01v8 w={wgn} l=0.15 ad={jad(wgn)} as={jas(wgn)} pd={jpd(wgn)} ps={jps(wgn)}
XPJ2 hnb hn   vdd vdd sky130_fd_pr__pfet_01v8 w={wgp} l=0.15 ad={jad(wgp)} as={jas(wgp)} pd={jpd(wgp)} ps={jps(wgp)}

* reference precharge
* The REFP switches are tgwell, their PMOS well on REFP: no body effect.
XPNp lp refn hp hpb vdd vss tgate wn={0.4*n*cu*cu/13.69} wp={0.4*n*cu*cu/13.69}
XPPn refp ln hp hpb vss tgwell wn={0.4*n*cu*cu/13.69} wp={0.8*n*cu*cu/13.69}
XNNn ln refn hn hnb vdd vss tgate wn={0.4*n*cu*cu/13.69} wp={0.4*n*cu*cu/13.69}
XNPp refp lp hn hnb vss tgwell wn={0.4*n*cu*cu/13.69} wp={0.8*n*cu*cu/13.69}

* transfer, left plates shorted
XTL lp ln t tb vdd vss tgate wn={0.3*n*cu*cu/13.69} wp={0.3*n*cu*cu/13.69}

* right plates
XEp rp se vcmi vss sky130_fd_pr__nfet_01v8 w={we} l=0.15 ad={jad(we)} as={jas(we)} pd={jpd(we)} ps={jps(we)}
XEn rn se vcmi vss sky130_fd_pr__nfet_01v8 w={we} l=0.15 ad={jad(we)} as={jas(we)} pd={jpd(we)} ps={jps(we)}
XTp rp t sump vss sky130_fd_pr__nfet_01v8 w={wt} l=0.15 ad={jad(wt)} as={jas(wt)} pd={jpd(wt)} ps={jps(wt)}
XTn rn t sumn vss sky130_fd_pr__nfet_01v8 w={wt} l=0.15 ad={jad(wt)} as={jas(wt)} pd={jpd(wt)} ps={jps(wt)}

* capacitors
* m= takes one mismatch draw for all n units. The DAC's own mismatch only
* scales its full scale, which no row binds.
XCp rp lp sky130_fd_pr__cap_mim_m3_1 w={cu} l={cu} m={n}
XCn rn ln sky130_fd_pr__cap_mim_m3_1 w={cu} l={cu} m={n}

* estimated plate wiring, 0.8 fF a unit and 5 fF to the switches
CWLp lp vss {(0.8*n*cu/5.2 + 5)*1f}
CWLn ln vss {(0.8*n*cu/5.2 + 5)*1f}
CWRp rp vss {(0.8*n*cu/5.2 + 5)*1f}
CWRn rn vss {(0.8*n*cu/5.2 + 5)*1f}
.ends dac
