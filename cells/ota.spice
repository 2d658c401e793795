* ota: folded-cascode integrator amplifier

* ota_amp and ota_cmfb are separate so that a bench can open the common-mode
* loop between them. ctlnom is the control level that balances a
* quarter-scale replica half-circuit, the CMFB's refresh target.

* ---------------------------------------------------------------------------
* ota_amp: ctl = CMFB control (gates of the controlled top sources);
*          ctlnom = the control voltage that balances a quarter-scale replica
*          half-circuit (the refresh capacitors' nominal control level)
.subckt ota_amp inp inn outp outn ctl ctlnom ib vdd vss k=1
* PMOS reference diode, 10 uA: W/L 20/1 keeps it near weak inversion so that
* the ib pin sits as high as it can (bias's NMOS mirror output needs Vds).
XMPR  ib  ib  vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74
* tail, 5 x reference = 50 uA; same 20/1 unit: low current density gives
* a small Vdsat, the headroom that review R2 asks for.
XMPT1 cs  ib  vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 m={k} mult={k}
XMPT2 cs  ib  vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 m={k} mult={k}
XMPT3 cs  ib  vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 m={k} mult={k}
XMPT4 cs  ib  vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 m={k} mult={k}
XMPT5 cs  ib  vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 m={k} mult={k}
* input pair, 25 uA each, body on the common source (no body effect, review
* R2). W/L 48/0.5: near weak inversion (gm ~0.35 mS), W*L = 24 um2 for 1/f
* noise, gate capacitance ~0.12 pF per side (limit ~0.15 pF).
XM1   fa  inp cs  cs  sky130_fd_pr__pfet_01v8 w=48 l=0.5 ad=6.96 as=8.352 pd=50.9 ps=61.08 m={k} mult={k}
XM2   fb  inn cs  cs  sky130_fd_pr__pfet_01v8 w=48 l=0.5 ad=6.96 as=8.352 pd=50.9 ps=61.08 m={k} mult={k}
* folding sinks, 40 uA each: four 10/2 fingers (the replica's finger; the
* 5/2 bias diode XMNB at 5 uA has the same density). L = 2 for output
* resistance.
XMN31 fa vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m={k} mult={k}
XMN32 fa vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m={k} mult={k}
XMN33 fa vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m={k} mult={k}
XMN34 fa vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m={k} mult={k}
XMN41 fb vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m={k} mult={k}
XMN42 fb vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m={k} mult={k}
XMN43 fb vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m={k} mult={k}
XMN44 fb vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 m={k} mult={k}
* NMOS cascodes, 15 uA, L = 1 (architecture 5 asks L >= 0.5; 1 um for gain)
XMN5  outn vbcn fa vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 m={k} mult={k}
XMN6  outp vbcn fb vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 m={k} mult={k}
* PMOS cascodes, 15 uA, L = 1 for gain
XMP7  outn vbcp pa vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 m={k} mult={k}
XMP8  outp vbcp pb vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 m={k} mult={k}
* top sources: a fixed 5 uA part (half unit on the reference gate) and a
* CMFB-controlled part of ~10 uA (8/0.5: most of the current, for CM loop
* gain, on a small gate that stays well below the CMFB capacitors on ctl)
* each built of four fingers equal to the replica's (narrow-width effect)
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
* quarter-scale replica of one half-circuit, its output tied to its own
* controlled gate: ctlnom is the control voltage at which sink = input +
* top currents with the same Vds on every device but the output. The SC
* CMFB refreshes toward ctlnom, so the CM error left is the replica's
* mismatch and not the current plan's ratio errors (a 1 uA imbalance
* against ~0.15 mS would leave ~7 mV). 10 uA.
XMRS  rf  vbn  vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMRC  ctlnom vbcn rf vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* input-current replica (tail/2 x 1/4) on a PMOS cascode at vbcp, so that
* its Vsd (~0.2 V) matches the tail's and not the whole supply
XMRI  ri  ib   vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=2.417 as=2.417 pd=17.827 ps=17.827
XMRJ  rf  vbcp ri  vdd sky130_fd_pr__pfet_01v8 w=16.6 l=1 ad=2.407 as=3.611 pd=17.76 ps=26.64
XMRT  rp  ib   vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMRK  rp  ctlnom vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRP  ctlnom vbcp rp vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=2.9 pd=10.58 ps=21.16
* NMOS bias: 5 uA from a half unit into a 5/2 diode (folding sinks 40/2
* at 40 uA: the same density)
XMPB1 vbn ib  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMNB  vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* NMOS cascode gate: 5 uA into a cascode replica (10/0.5 x 1/3) on a
* triode device; holds the folding nodes near 0.3 V (replica 20/1 x 1/3)
XMPB2 vbcn ib  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMNC1 vbcn vbcn xn vss sky130_fd_pr__nfet_01v8 w=6.6 l=1 ad=0.957 as=1.914 pd=7.18 ps=14.36
XMNC2 xn  vbcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS cascode gate: 5 uA sunk by a 5/2 NMOS on vbn into a cascode replica
* (40/1 x 1/3) on a triode PMOS; holds the top sources' Vsd near 0.3 V
XMNB3 vbcp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPC1 vbcp vbcp yp vdd sky130_fd_pr__pfet_01v8 w=13.3 l=1 ad=2.571 as=2.571 pd=18.893 ps=18.893
XMPC2 yp  vbcp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ota_amp

* ---------------------------------------------------------------------------
* ota_cmfb: switched-capacitor CMFB. Cc (1 Cu per side) holds
* v(out) - v(ctl) = vocm - ctlnom on average; Cs (5 Cu per side) is charged
* to vocm - ctlnom while cms is high and put across Cc while cm is high. The
* two pairs come from separate non-overlapping phases (review C8).
* Cs/Cc = 5: the stored error falls by about Cc/(Cc+Cs) = 0.17 per refresh
* (Cs/Cc = 2.5 took 5 periods from a rail start at tt, Cs/Cc = 4 took 5 at
* ss_cold; the controlled gates, ~45 fF on ctl, slow it a little).
.subckt ota_cmfb outp outn ctl ctlnom cm cmb cms cmsb vocm vdd vss
XCcp1 outp ctl sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
XCcn1 outn ctl sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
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
* switches: transmission gates 0.42/1 um at L 0.15. Near 0.8 V the PMOS half
* is off and the NMOS half carries (tens of kOhm at ss_cold on 0.15 pF:
* tau < 30 ns in a 100 ns phase); minimum NMOS width because its channel
* charge, dumped on Cc, sets the CM error left (W = 1 um left ~7 mV)
XS1n ap cms vocm   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1p ap cmsb vocm   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2n bp cms ctlnom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2p bp cmsb ctlnom vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3n an cms vocm   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3p an cmsb vocm   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4n bn cms ctlnom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4p bn cmsb ctlnom vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5n ap cm  outp   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS5p ap cmb outp   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6n bp cm  ctl    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS6p bp cmb ctl    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS7n an cm  outn   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS7p an cmb outn   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS8n bn cm  ctl    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS8p bn cmb ctl    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ota_cmfb

* ---------------------------------------------------------------------------
* k: whole copies of the signal path (tail, pair, folding sinks, cascodes,
* top sources) on the same reference and bias voltages, so every current
* scales by k at unchanged densities and headroom. Integrator 1 uses k = 4
* since its capacitors doubled; the first cut used k = 2
* (settle: 84 ns at ss, 1.62 V, 125 C, 8 uA with k = 1, second review case
* 2); integrator 2, k = 1. The replica that sets ctlnom works at the same
* densities and needs no scaling.
.subckt ota inp inn outp outn cm cmb cms cmsb vocm ib vdd vss k=1
XA inp inn outp outn ctl ctlnom ib vdd vss ota_amp k={k}
XC outp outn ctl ctlnom cm cmb cms cmsb vocm vdd vss ota_cmfb
.ends ota
