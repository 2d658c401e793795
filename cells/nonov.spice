* nonov: non-overlap driver of one sampling branch (or DAC, or integrator 2).
* Ports: in     ph_tk from clkgen (high = transfer)
*        t tb   transfer switch pair, t high during transfer
*        s sb   sample (tracking) switch pair, s high while tracking
*        se     early bottom-plate switch (NMOS at VCMI), high while tracking
*        vdd vss
* Parameter k (0 < k <= 2.8): scale of everything after the first gate.
* k = 1 drives about 50 fF on each output (13-unit branch); about 2.4 drives
* the 31-unit branch, about 2 the 25-unit DAC.
*
* Order: at the rise of in, se falls FIRST (the branch's sampling instant),
* then s falls (and sb rises), then t rises (and tb falls); at the fall of in,
* t falls (tb rises), then se rises, then s rises (sb falls).
*   se_n = NAND(inb, tbx)      se = not se_n
*   s_n  = NAND(D1(se), tbx)   s  = not s_n    sb = not not s_n
*   t_n  = NAND(ink, D2(sb))   t  = not t_n    tb = not not t_n
*   tbx  = D3(tb)
* Each gap is a delay element Dn fed from an OUTPUT node, so the gaps hold at
* the switch gates themselves. Gaps: se -> s by D1, s -> t by D2, t -> se and
* t -> s by D3 (and D3 + D1). Every node has one steady value for each level
* of in (the loop through t, se, s is open while in is low or high): no latch,
* no start-up state.
*
* Sampling instant (review R5): in -> G1 -> NAND_se -> DRV_se -> se. G1 is the
* same in every copy and always sees the same load: the k-scaled gates on inb
* plus a dummy of (3 - k) times their size. After G1 every device is a fixed
* unit width with m = k (mult = k for the kit's mismatch area), so the drive
* per unit does not move with the kit's width bins; every output is loaded in
* proportion to k (bench: 50 fF * k; core: switch gates in proportion to the
* branch's units). The path after G1 then has the same fan-out, and the same
* delay, for every k. A drawn copy realises k as fingers of the unit.
* The delay elements' first inverters are k-scaled too (the load on each
* output stays proportional to k); their long-channel core is fixed, as it
* sets a gap, not the sampling instant.
*
* Lengths 0.15 um (minimum: least delay per gate charge) except the delay
* cores.
.subckt nonov in t tb s sb se vdd vss k=1

* G1: the first gate, identical in every copy (no k). 2/4 um drives its fixed
* load (3 x 4.8 um of gate) at a fan-out of about 2.4: a short, sharp first
* stage, and a light load (6 um of gate) on the clkgen flop.
XG1N  inb in  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XG1P  inb in  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
* Dummy on inb: (3 - k) times the k-scaled gates on inb (NAND_se input
* 1.5/1.5 um, INV_ink 0.6/1.2 um), so G1's load is that of k = 3 in every
* copy. An inverter whose output swings into a gate load like theirs (DRV_se
* and NAND_t inputs, 7.5 um per k), so that its Miller charge is like theirs.
XDMN  dmo inb vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 m={3-k} mult={3-k}
XDMP  dmo inb vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 m={3-k} mult={3-k}
XDLN  dml dmo vss vss sky130_fd_pr__nfet_01v8 w=3   l=0.15 m={3-k} mult={3-k}
XDLP  dml dmo vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 m={3-k} mult={3-k}

* INV_ink: in again, for NAND_t. 0.6/1.2 um: it drives only NAND_t's input.
XIKN  ink inb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m={k} mult={k}
XIKP  ink inb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 m={k} mult={k}

* NAND_se: se_n = NAND(inb, tbx). 1.5 um in series (n) and in parallel (p):
* drives DRV_se (4.5 um) at a fan-out of 1.5, so se_n barely adds delay.
* inb on the device at the output, tbx (static at the sampling edge) below.
XSEN1 se_n inb  xse  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m={k} mult={k}
XSEN2 xse  tbx  vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m={k} mult={k}
XSEP1 se_n inb  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 m={k} mult={k}
XSEP2 se_n tbx  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 m={k} mult={k}
* DRV_se: 1.5/3 um into 50 fF: 10-90 % edges about 0.2 ns at tt and 0.3 ns
* at ss_cold (bench nonov), well inside the 1 ns bound; p twice n for
* about equal rise and fall.
XSEDN se   se_n vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m={k} mult={k}
XSEDP se   se_n vdd  vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 m={k} mult={k}

* D1: se -> d1, four inverters: a (k-scaled: the delay element's load on se),
* b and c (long channel: the delay, about 2.3 ns at ff_hot with NAND_s and
* DRV_s), d (0.42/0.84 um: a sharp edge into NAND_s). b carries the load of
* c's long gates; its n is made longer (2.3 um, 0.42 wide) than its p
* (1.85 um, 1 um wide) because the n edge of b sets the D1 gap and the p edge
* sets the D2 and D3 gaps: this balances them.
XD1AN d1a  se   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={k} mult={k}
XD1AP d1a  se   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m={k} mult={k}
XD1BN d1b  d1a  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.3
XD1BP d1b  d1a  vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=1.85
XD1CN d1c  d1b  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.3
XD1CP d1c  d1b  vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=1.85
XD1DN d1   d1c  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD1DP d1   d1c  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* NAND_s: s_n = NAND(d1, tbx), sized as NAND_se.
XSN1  s_n  d1   xs   vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m={k} mult={k}
XSN2  xs   tbx  vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m={k} mult={k}
XSP1  s_n  d1   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 m={k} mult={k}
XSP2  s_n  tbx  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 m={k} mult={k}
* DRV_s: as DRV_se.
XSDN  s    s_n  vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m={k} mult={k}
XSDP  s    s_n  vdd  vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 m={k} mult={k}
* sb: pre-inverter (0.5/1 um, fan-out 3 into DRV_sb) and DRV_sb as DRV_se.
XSBAN sbp  s_n  vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m={k} mult={k}
XSBAP sbp  s_n  vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 m={k} mult={k}
XSBDN sb   sbp  vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m={k} mult={k}
XSBDP sb   sbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 m={k} mult={k}

* D2: sb -> d2, as D1.
XD2AN d2a  sb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={k} mult={k}
XD2AP d2a  sb   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m={k} mult={k}
XD2BN d2b  d2a  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.3
XD2BP d2b  d2a  vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=1.85
XD2CN d2c  d2b  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.3
XD2CP d2c  d2b  vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=1.85
XD2DN d2   d2c  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD2DP d2   d2c  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* NAND_t: t_n = NAND(ink, d2), sized as NAND_se.
XTN1  t_n  ink  xt   vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m={k} mult={k}
XTN2  xt   d2   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m={k} mult={k}
XTP1  t_n  ink  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 m={k} mult={k}
XTP2  t_n  d2   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 m={k} mult={k}
* DRV_t, and tb through its pre-inverter, as for s and sb.
XTDN  t    t_n  vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m={k} mult={k}
XTDP  t    t_n  vdd  vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 m={k} mult={k}
XTBAN tbp  t_n  vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m={k} mult={k}
XTBAP tbp  t_n  vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 m={k} mult={k}
XTBDN tb   tbp  vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m={k} mult={k}
XTBDP tb   tbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 m={k} mult={k}

* D3: tb -> tbx, as D1.
XD3AN d3a  tb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={k} mult={k}
XD3AP d3a  tb   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m={k} mult={k}
XD3BN d3b  d3a  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.3
XD3BP d3b  d3a  vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=1.85
XD3CN d3c  d3b  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.3
XD3CP d3c  d3b  vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=1.85
XD3DN tbx  d3c  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD3DP tbx  d3c  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends nonov
