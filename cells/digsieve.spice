* digsieve: the modulator (architecture sections 2 to 4).
* Ports: inp inn (input, common mode VCM), refp refn vcm (references from the
* bench: 0.85, 0.05, 0.45 V), ibias (10 uA pushed in), clk (20 MHz master
* clock), rst_n, dout (the bit stream, valid at the rise of fs), fs (frame
* clock out, ph_fs), vdd vss.
* The clock generator runs as Verilog through d_cosim (clkgen_cosim); the deck
* that holds this cell supplies the d_cosim .model line (see clkgen_cosim).
* Integrator 1 with its five branches (int1_core) and DAC1 (25 Cu) integrate
* v1 += 0.2*(u - d); integrator 2 (int2) with DAC2 (4 Cu) v2 += 0.625*v1 - 0.25*d;
* the StrongARM decides d = sign(v2) at the rise of ph_cmp (s5) and holds it.
.subckt digsieve inp inn refp refn vcm ibias clk rst_n dout fs vdd vss
Xbias ibias vcmi vocm ib1 ib2 vdd vss bias
Xclk clk rst_n pt1 pt2 pt3 pt4 pt5 pi2 pcmp pcm pfs prst vdd vss clkgen_cosim
* ---- non-overlap drivers: the same first gate in each; k scales the stage
* after it to the switches it drives (branches 13:16:31 Cu -> k = 1, 1.23, 2.38;
* DAC1's switches are about 1.9x branch 1's; int2's 16/40 um input TGs and
* DAC2 about 3x, held at 2.8, nonov's largest; the CMFB's switches about branch 1's) ----
Xn1 pt1 t1 t1b s1 s1b se1 vdd vss nonov k=1
Xn2 pt2 t2 t2b s2 s2b se2 vdd vss nonov k=1.23
Xn3 pt3 t3 t3b s3 s3b se3 vdd vss nonov k=2.38
Xn4 pt4 t4 t4b s4 s4b se4 vdd vss nonov k=1.23
Xn5 pt5 t5 t5b s5 s5b se5 vdd vss nonov k=1
Xnd pt1 td tdb sd sdb sed vdd vss nonov k=1.9
Xni pi2 ti tib si sib sei vdd vss nonov k=2.8
Xnc pcm cm cmb cms cmsb nc_se vdd vss nonov k=1
* ---- reset phase: two inverters (rst for the NMOS and TG gates, rstb its
* complement); reset lasts periods, its edges need no care ----
XRN1 rstb prst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15   $ drives 2 x 1 um reset NMOS + TG halves per integrator
XRP1 rstb prst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15   $ PMOS 2x
XRN2 rst rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15    $ same
XRP2 rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15    $ same
* ---- integrator 1 and DAC1 ----
Xi1 inp inn t1 t1b s1 s1b se1 t2 t2b s2 s2b se2 t3 t3b s3 s3b se3
+ t4 t4b s4 s4b se4 t5 t5b s5 s5b se5 rst rstb cm cmb cms cmsb sum1p sum1n v1p v1n
+ vcmi vocm ib1 vdd vss int1_core
Xd1 d db td tdb sd sdb sed sum1p sum1n refp refn vcmi vdd vss dac n=25
* ---- integrator 2 and DAC2 ----
Xi2 v1p v1n ti tib si sib sei rst rstb cm cmb cms cmsb sum2p sum2n v2p v2n vcmi vocm ib2 vdd vss int2
Xd2 d db ti tib si sib sei sum2p sum2n refp refn vcmi vdd vss dac n=4
* ---- quantizer ----
Xq v2p v2n pcmp d db vdd vss comparator
* ---- outputs: dout = d, fs = ph_fs, each through two inverters sized for
* a 100 fF pad-side load ----
XON1 doutb d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15   $ small first stage: light load on d
XOP1 doutb d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15     $ PMOS 2x
XON2 dout doutb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15  $ 100 fF in about 1 ns
XOP2 dout doutb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15  $ PMOS 2x
XFN1 fsb pfs vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15   $ as dout's
XFP1 fsb pfs vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15     $ same
XFN2 fs fsb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15      $ same
XFP2 fs fsb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15      $ same
.ends digsieve
