* nonov: non-overlap driver
.subckt nonov in t tb s sb se vdd vss k=1

* At the rise of in, se falls first (the branch's sampling instant), then s
* falls and sb rises, then t rises and tb falls; at the fall of in, t falls,
* then se rises, then s rises. Each gap is a delay element fed from an output
* node, so the gaps hold at the switch gates themselves:
*   se_n = NAND(inb, tbx), s_n = NAND(D1(se), tbx), t_n = NAND(ink, D2(sb)),
*   tbx = D3(tb).
* Every stage after the first gate is a fixed unit with m = k, loaded in
* proportion to k (k = 1: about 50 fF on each output), so its delay and edges
* do not move with k; unit widths, not widths times k, because the kit's
* width bins moved the sampling instant by up to 6 ps. k runs above 0 and
* below 5.

* first gate
* Identical in every copy and always loaded as k = 5: the k-scaled gates on
* inb plus a dummy of 5 - k of them. 3.33/6.67 um keeps the first cut's
* fan-out of about 2.4 (2/4 um into k = 3).
XG1N  inb in  vss vss sky130_fd_pr__nfet_01v8 w=3.33 l=0.15 ad=0.966 as=0.966 pd=7.24 ps=7.24
XG1P  inb in  vdd vdd sky130_fd_pr__pfet_01v8 w=6.67 l=0.15 ad=0.967 as=1.934 pd=7.25 ps=14.5

* dummy on inb
* An inverter into a gate load like NAND_se's and INV_ink's, so that its
* Miller charge is like theirs.
XDMN  dmo inb vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 m={5-k} mult={5-k}
XDMP  dmo inb vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98 m={5-k} mult={5-k}
XDLN  dml dmo vss vss sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m={5-k} mult={5-k}
XDLP  dml dmo vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 m={5-k} mult={5-k}

* INV_ink: in again, for NAND_t. 0.6/1.2 um: it drives only NAND_t's input.
XIKN  ink inb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m={k} mult={k}
XIKP  ink inb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m={k} mult={k}

* NAND_se: se_n = NAND(inb, tbx). 1.5 um in series (n) and in parallel (p):
* drives DRV_se (4.5 um) at a fan-out of 1.5, so se_n barely adds delay.
* inb on the device at the output, tbx (static at the sampling edge) below.
XSEN1 se_n inb  xse  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={k} mult={k}
XSEN2 xse  tbx  vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={k} mult={k}
XSEP1 se_n inb  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={k} mult={k}
XSEP2 se_n tbx  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={k} mult={k}
* DRV_se: 1.5/3 um into 50 fF: 10-90 % edges about 0.2 ns at tt and 0.3 ns
* at ss_cold (bench nonov), well inside the 1 ns bound; p twice n for
* about equal rise and fall.
XSEDN se   se_n vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={k} mult={k}
XSEDP se   se_n vdd  vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m={k} mult={k}

* D1: se -> d1, four inverters: a (k-scaled: the delay element's load on se),
* b and c (long channel: the delay, about 2.3 ns at ff_hot with NAND_s and
* DRV_s), d (0.42/0.84 um: a sharp edge into NAND_s). b carries the load of
* c's long gates; its n is made longer (2.3 um, 0.42 wide) than its p
* (1.85 um, 1 um wide) because the n edge of b sets the D1 gap and the p edge
* sets the D2 and D3 gaps: this balances them.
XD1AN d1a  se   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={k} mult={k}
XD1AP d1a  se   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m={k} mult={k}
XD1BN d1b  d1a  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD1BP d1b  d1a  vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=1.85 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1CN d1c  d1b  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD1CP d1c  d1b  vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=1.85 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1DN d1   d1c  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD1DP d1   d1c  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* NAND_s: s_n = NAND(d1, tbx), sized as NAND_se.
XSN1  s_n  d1   xs   vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={k} mult={k}
XSN2  xs   tbx  vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={k} mult={k}
XSP1  s_n  d1   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={k} mult={k}
XSP2  s_n  tbx  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={k} mult={k}
* DRV_s: as DRV_se.
XSDN  s    s_n  vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={k} mult={k}
XSDP  s    s_n  vdd  vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m={k} mult={k}
* sb: pre-inverter (0.5/1 um, fan-out 3 into DRV_sb) and DRV_sb as DRV_se.
XSBAN sbp  s_n  vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={k} mult={k}
XSBAP sbp  s_n  vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={k} mult={k}
XSBDN sb   sbp  vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={k} mult={k}
XSBDP sb   sbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m={k} mult={k}

* D2: sb -> d2, as D1.
XD2AN d2a  sb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={k} mult={k}
XD2AP d2a  sb   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m={k} mult={k}
XD2BN d2b  d2a  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD2BP d2b  d2a  vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=1.85 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2CN d2c  d2b  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD2CP d2c  d2b  vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=1.85 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2DN d2   d2c  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD2DP d2   d2c  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* NAND_t: t_n = NAND(ink, d2), sized as NAND_se.
XTN1  t_n  ink  xt   vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={k} mult={k}
XTN2  xt   d2   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={k} mult={k}
XTP1  t_n  ink  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={k} mult={k}
XTP2  t_n  d2   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={k} mult={k}
* DRV_t, and tb through its pre-inverter, as for s and sb.
XTDN  t    t_n  vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={k} mult={k}
XTDP  t    t_n  vdd  vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m={k} mult={k}
XTBAN tbp  t_n  vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={k} mult={k}
XTBAP tbp  t_n  vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={k} mult={k}
XTBDN tb   tbp  vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={k} mult={k}
XTBDP tb   tbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m={k} mult={k}

* D3: tb -> tbx, as D1.
XD3AN d3a  tb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={k} mult={k}
XD3AP d3a  tb   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m={k} mult={k}
XD3BN d3b  d3a  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD3BP d3b  d3a  vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=1.85 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3CN d3c  d3b  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD3CP d3c  d3b  vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=1.85 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3DN tbx  d3c  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD3DP tbx  d3c  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends nonov
