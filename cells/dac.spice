* dac: single-bit switched-capacitor feedback DAC (architecture section 4).
* Ports: d db (the comparator's decision, held from one s5 to the next),
* t tb s sb se (the phases of its own nonov driver), sump sumn (the
* integrator's summing nodes), refp refn vcmi, vdd vss.
* Parameter n: units Cu per side (DAC1: 25 = the taps' signed sum, so 0.4 V
* diff in gives a ones density of 0.75; DAC2: 4).
*
* Deviation from architecture section 4 ("idle on VCM, to REFP/REFN by d in
* transfer"), found with the switch bench: at ss_cold, 1.62 V, REFP = 0.85 V
* lies in the switches' dead band (review R1); a 10/10 um TG gave Ron*C = 28 ns
* for 25 Cu, and even with the PMOS well on REFP 15 ns, too slow for a 100 ns
* transfer. So the reference is taken while tracking, where there is time:
* while s is high the p-side left plate charges to REFN when d = 1 (REFP when
* d = 0) and the n side the other way; d is settled from s5 + a few ns, which
* leaves about 240 ns (16 tau) before se opens at the end of s9. In transfer
* the two left plates are shorted together and go to (REFP + REFN)/2 = VCM, so
* each side moves n*Cu*0.4 V, and no common-mode charge reaches the summing
* nodes. The transfer itself only sees a TG at 0.45 V, well inside the NMOS's
* range. With REFP = REFN = VCM (alias bench) the DAC adds no charge.
* With the integrator non-inverting (see int1_core), a p-side left plate that
* rises lowers outp: d = 1 (v2 > 0) feeds back negatively.
.subckt dac d db t tb s sb se sump sumn refp refn vcmi vdd vss n=25
* ---- gating: hp = s.d, hn = s.db (static CMOS NAND2 + inverter pairs) ----
XNA1 hpb0 s  x1  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15     $ NAND2 series pair, 2x the inverter NMOS
XNA2 x1   d  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15     $ same
XPA1 hpb0 s  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15     $ NAND2 parallel PMOS
XPA2 hpb0 d  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15     $ same
XNB1 hnb0 s  x2  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15     $ second NAND2, s.db
XNB2 x2   db vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15     $ same
XPB1 hnb0 s  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15     $ same
XPB2 hnb0 db vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15     $ same
XNI1 hp  hpb0 vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.08*n)} l=0.15 $ 0.42 um is the kit minimum (DAC2); drives the REFN/REFP NMOS gates: 0.4+0.4 um/Cu of gate
XPI1 hp  hpb0 vdd vdd sky130_fd_pr__pfet_01v8 w={0.16*n} l=0.15 $ PMOS 2x for equal edges
XNJ1 hpb hp   vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.08*n)} l=0.15 $ complement for the PMOS gates
XPJ1 hpb hp   vdd vdd sky130_fd_pr__pfet_01v8 w={0.16*n} l=0.15 $ same
XNI2 hn  hnb0 vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.08*n)} l=0.15 $ same, for s.db
XPI2 hn  hnb0 vdd vdd sky130_fd_pr__pfet_01v8 w={0.16*n} l=0.15 $ same
XNJ2 hnb hn   vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.08*n)} l=0.15 $ same
XPJ2 hnb hn   vdd vdd sky130_fd_pr__pfet_01v8 w={0.16*n} l=0.15 $ same
* ---- reference precharge, while tracking ----
XPNp lp refn hp hpb vdd vss tgate wn={0.4*n} wp={0.4*n}     $ d = 1: p side to REFN; at 0.05 V the NMOS carries it
XPPn refp ln hp hpb vss tgwell wn={0.4*n} wp={0.8*n}        $ d = 1: n side to REFP; PMOS in its own n-well on REFP: no body effect (15 ns for 25 Cu at ss_cold)
XNNn ln refn hn hnb vdd vss tgate wn={0.4*n} wp={0.4*n}     $ d = 0: n side to REFN
XNPp refp lp hn hnb vss tgwell wn={0.4*n} wp={0.8*n}        $ d = 0: p side to REFP, as above
* ---- transfer: left plates shorted; they meet at VCM ----
XTL lp ln t tb vdd vss tgate wn={0.3*n} wp={0.3*n}          $ at 0.45 V the NMOS is well on; 0.3 um/Cu as the branches' VCM switch
* ---- right plates, as the branches' (0.12 and 0.2 um/Cu) ----
XEp rp se vcmi vss sky130_fd_pr__nfet_01v8 w={0.12*n} l=0.15  $ early bottom plate to VCMI
XEn rn se vcmi vss sky130_fd_pr__nfet_01v8 w={0.12*n} l=0.15  $ same
XTp rp t sump vss sky130_fd_pr__nfet_01v8 w={0.2*n} l=0.15    $ transfer to the summing node
XTn rn t sumn vss sky130_fd_pr__nfet_01v8 w={0.2*n} l=0.15    $ same
* ---- capacitors: n units of the taps' Cu; m keeps the ratio to the taps exact
* (the DAC's own mismatch only scales full scale, which no row binds) ----
XCp rp lp sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 m={n}
XCn rn ln sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 m={n}
.ends dac
