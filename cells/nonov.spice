* nonov: non-overlap driver
.subckt nonov in t tb s sb se vdd vss k=1

* Each gap is a delay fed from an output node, so the gaps hold at the
* switch gates:
*   se = AND(inb, tbx), s = D1(se), sb = NOT s, tb = NOT NOR(inb, D2(sb)),
*   t = NOT tb, tbx = D3(t).
* Every device after the first gate is a unit with m = k, loaded in
* proportion to k, so no delay moves with k (0 < k < 5). Widths times k
* would not do: the kit's width bins moved the sampling instant by up to 6 ps.
* s needs no gate of its own: se rises only after tbx, so d1 is never high
* while tbx is low.

* first gate, fan-out about 2.4
* It is loaded as k = 5 in every copy: the k-scaled gates on inb plus a
* dummy of 5 - k of them.
XG1N  inb  in   vss  vss sky130_fd_pr__nfet_01v8 w=3.33 l=0.15 ad=0.966 as=0.966 pd=7.24 ps=7.24
XG1P  inb  in   vdd  vdd sky130_fd_pr__pfet_01v8 w=6.67 l=0.15 ad=0.967 as=1.934 pd=7.25 ps=14.5

* dummy on inb, the widths of NAND_se's and NOR_t's inputs
XDMN  dmo  inb  vss  vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 m={5-k} mult={5-k}
XDMP  dmo  inb  vdd  vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m={5-k} mult={5-k}

* NAND_se
XSEN1 se_n inb  xse  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={k} mult={k}
XSEN2 xse  tbx  vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={k} mult={k}
XSEP1 se_n inb  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={k} mult={k}
XSEP2 se_n tbx  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={k} mult={k}

* DRV_se, 0.2 ns edges into 50 fF at tt
XSEDN se   se_n vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={k} mult={k}
XSEDP se   se_n vdd  vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m={k} mult={k}

* D1: se -> d1, the delay in the long middle stage
XD1AN d1a  se   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={k} mult={k}
XD1AP d1a  se   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m={k} mult={k}
XD1BN d1b  d1a  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=4   ad=0.122 as=0.122 pd=1.42 ps=1.42 m={k} mult={k}
XD1BP d1b  d1a  vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=3   ad=0.29 as=0.29 pd=2.58 ps=2.58 m={k} mult={k}
XD1CN d1   d1b  vss  vss sky130_fd_pr__nfet_01v8 w=1    l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58 m={k} mult={k}
XD1CP d1   d1b  vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58 m={k} mult={k}

* DRV_s
XSDN  s    d1   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={k} mult={k}
XSDP  s    d1   vdd  vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m={k} mult={k}

* DRV_sb, fed from s
XSBDN sb   s    vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={k} mult={k}
XSBDP sb   s    vdd  vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m={k} mult={k}

* D2: sb -> d2, as D1
XD2AN d2a  sb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={k} mult={k}
XD2AP d2a  sb   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m={k} mult={k}
XD2BN d2b  d2a  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=4   ad=0.122 as=0.122 pd=1.42 ps=1.42 m={k} mult={k}
XD2BP d2b  d2a  vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=3   ad=0.29 as=0.29 pd=2.58 ps=2.58 m={k} mult={k}
XD2CN d2   d2b  vss  vss sky130_fd_pr__nfet_01v8 w=1    l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58 m={k} mult={k}
XD2CP d2   d2b  vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58 m={k} mult={k}

* NOR_t: x = NOR(inb, d2)
* inb's PMOS sits at vdd: inb falls long before d2, so the stack is charged
* when d2 releases x.
XTN1  x    inb  vss  vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m={k} mult={k}
XTN2  x    d2   vss  vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 m={k} mult={k}
XTP1  xt   inb  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={k} mult={k}
XTP2  x    d2   xt   vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={k} mult={k}

* DRV_tb
XTBDN tb   x    vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={k} mult={k}
XTBDP tb   x    vdd  vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m={k} mult={k}

* DRV_t, fed from tb
XTDN  t    tb   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={k} mult={k}
XTDP  t    tb   vdd  vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m={k} mult={k}

* D3: t -> tbx, as D1
XD3AN d3a  t    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={k} mult={k}
XD3AP d3a  t    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m={k} mult={k}
XD3BN d3b  d3a  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=4   ad=0.122 as=0.122 pd=1.42 ps=1.42 m={k} mult={k}
XD3BP d3b  d3a  vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=3   ad=0.29 as=0.29 pd=2.58 ps=2.58 m={k} mult={k}
XD3CN tbx  d3b  vss  vss sky130_fd_pr__nfet_01v8 w=1    l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58 m={k} mult={k}
XD3CP tbx  d3b  vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58 m={k} mult={k}
.ends nonov
