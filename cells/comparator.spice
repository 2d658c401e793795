* comparator: the modulator's single-bit quantizer (architecture section 4).
* StrongARM latch, NAND SR latch, output inverters.
* Ports: inp inn (integrator 2's outputs, CM about VOCM = 0.8 V, up to
* +-0.42 V differential), clk (ph_cmp: high in s5-s7; the StrongARM
* evaluates from its rise and precharges while it is low), d db (the decision,
* full rail, held by the SR latch from one decision to the next rise of clk;
* d is high when inp > inn), vdd vss.
*
* Input pair type: NMOS. With the pair's sources on the tail switch (near
* vss once clk is high) the pair sees Vgs = 0.75-0.85 V. A PMOS pair would
* see Vsg = VDD - 0.85 V = 0.77 V at 1.62 V, less the tail switch's drop.
* At ss, -40 C a 4/0.3 NMOS at Vgs = 0.75 V carries 8.3 uA, a 4/0.3 PMOS at
* Vsg = 0.77 V 0.003 uA (|Vds| = 0.5 V, kit models, op), so only the NMOS
* pair works over the whole common-mode range at every corner.
*
* No static current: while clk is low the tail is off; after a decision the
* cross-coupled inverters sit at the rails with one device of each pair off.
*
* Defined start: the SR latch has no reset of its own; it is set by the first
* decision (the first rise of clk, and ph_cmp runs during reset). Before that
* its state is whatever the operating point gives, which may be the
* metastable mid-rail point: a bench that needs d before the first decision
* sets .ic on xNAME.q and xNAME.qb (the comparator bench does).
.subckt comparator inp inn clk d db vdd vss
* ---- StrongARM latch ----
* tail switch: 4/0.15, minimum L for the fastest turn-on; in triode once
* clk is high, so its drop is small against the pair's Vgs; leaks 1.2 uA
* (whole cell) at ff_hot when off, a wider one would leak more
XMT  tail clk vss  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair: 6/0.6 each (W*L = 3.6 um2). The offset is the pair's: at 4/0.3
* (1.2 um2) the offset sigma was 6.0 mV (20 mismatch samples, tt), at 6/0.6
* 3.0 mV (12 samples, same seeds), which a single-bit loop tolerates (the
* loop shapes a quantizer offset). Larger costs kickback (the pair's gate
* charge, drawn from integrator 2's output while clk is high) and input load
XM1  dip  inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.6 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM2  din  inn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.6 ad=0.87 as=1.74 pd=6.58 ps=13.16
* cross-coupled NMOS: 2/0.15, a third of the pair's width: regenerative gm
* with little load on the outputs (d settles 1.8 ns after clk at 1 mV, ss_cold)
XM3  outn outp dip vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4  outp outn din vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled PMOS: 2/0.15, pulls the winning side to vdd; matched to the
* NMOS so the latch's trip point sits near mid-rail
XM5  outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6  outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* precharge switches: 1/0.15, reset the outputs and the pair's drains to vdd
* in the 350 ns that clk is low (well under 1 ns would do): small, for
* little load on the outputs and on clk
XP1  outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2  outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3  dip  clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4  din  clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- input inverters of the SR latch: two a side, 1/0.15 NMOS and
* 1/0.15 PMOS (first) then 1/0.15 and 2/0.15 (second). They give each
* StrongARM output the same load whatever state the latch holds: on the
* NAND's gates directly, the load depended on the held state and the first
* cut favoured its last decision by 5-10 mV (hysteresis, tt, reltol 1e-5). While the
* outputs are precharged high each first inverter has its NMOS on and its
* output low, on both sides alike.
XIA1 on1 outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIA2 on1 outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIA3 sb  on1  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIA4 sb  on1  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIB1 op1 outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIB2 op1 outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIB3 rb  op1  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIB4 rb  op1  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- NAND SR latch (active-low set/reset: sb low (outn low) sets q, rb low
* (outp low) sets qb; both high, in precharge, holds) ----
* 1/0.15 NMOS (two in series) and 1/0.15 PMOS: drives only the output
* inverters and the other NAND
XNA1 q   sb   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA2 q   qb   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA3 q   sb   na  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA4 na  qb   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB1 qb  rb   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2 qb  q    vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB3 qb  rb   nb  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB4 nb  q    vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- output buffer: one inverter a side, d = not qb, db = not q ----
* 1/0.15 NMOS, 2/0.15 PMOS: drives about 50 fF (the DAC's switch logic) in
* well under 1 ns at ss_cold, and loads q and qb equally
XBD1 d   qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBD2 d   qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBB1 db  q  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBB2 db  q  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends comparator
