* digsieve: the modulator
.subckt digsieve inp inn refp refn vcm ibias clk rst_n dout fs vdd vss

* The deck that holds this cell supplies clkgen_cosim's d_cosim .model line.

* bias and clock generator
Xbias ibias vcmi vocm ib1 ib2 vdd vss bias
Xclk clk rst_n pt1 pt2 pt3 pt4 pt5 pi2 pcmp pcm pfs prst pd1 vdd vss clkgen_cosim

* non-overlap drivers
* k follows each driver's switch gates: 2 um of branch 1's switch per Cu at
* k = 2/13, so 13:16:31 Cu give 2, 2.46, 4.77; DAC1 3.8 (25 Cu, twice the
* first cut's 1.9); integrator 2 and DAC2 2.8; the CMFB's switches 2.46,
* since integrator 1's output-side connect switches of 6.72 and 16 um give
* about branch 2's gate load.
* Each clock generator phase drives one driver's first gate only.
Xn1 pt1 t1 t1b s1 s1b se1 vdd vss nonov k=2
Xn2 pt2 t2 t2b s2 s2b se2 vdd vss nonov k=2.46
Xn3 pt3 t3 t3b s3 s3b se3 vdd vss nonov k=4.77
Xn4 pt4 t4 t4b s4 s4b se4 vdd vss nonov k=2.46
Xn5 pt5 t5 t5b s5 s5b se5 vdd vss nonov k=2
Xnd pd1 td tdb sd sdb sed vdd vss nonov k=3.8
Xni pi2 ti tib si sib sei vdd vss nonov k=2.8
Xnc pcm cm cmb cms cmsb nc_se vdd vss nonov k=2.46

* phase lines to the core's edge, dropped once drawn: 50 um of met1 at 0.1 fF/um
CWt1 t1 vss 5f
CWt1b t1b vss 5f
CWs1 s1 vss 5f
CWs1b s1b vss 5f
CWse1 se1 vss 5f
CWt2 t2 vss 5f
CWt2b t2b vss 5f
CWs2 s2 vss 5f
CWs2b s2b vss 5f
CWse2 se2 vss 5f
CWt3 t3 vss 5f
CWt3b t3b vss 5f
CWs3 s3 vss 5f
CWs3b s3b vss 5f
CWse3 se3 vss 5f
CWt4 t4 vss 5f
CWt4b t4b vss 5f
CWs4 s4 vss 5f
CWs4b s4b vss 5f
CWse4 se4 vss 5f
CWt5 t5 vss 5f
CWt5b t5b vss 5f
CWs5 s5 vss 5f
CWs5b s5b vss 5f
CWse5 se5 vss 5f
* DAC1's phase lines to the core's edge, as the branches'
CWtd td vss 5f
CWtdb tdb vss 5f
CWsd sd vss 5f
CWsdb sdb vss 5f
CWsed sed vss 5f
* integrator 2's and DAC2's phase lines: 150 um of met1 at 0.1 fF/um
CWti ti vss 15f
CWtib tib vss 15f
CWsi si vss 15f
CWsib sib vss 15f
CWsei sei vss 15f
* CMFB phase lines, from the core's edge to integrator 2: 200 um of met1 at 0.1 fF/um
CWcm cm vss 20f
CWcmb cmb vss 20f
CWcms cms vss 20f
CWcmsb cmsb vss 20f

* reset phase, into 2 x 1 um reset NMOS and TG halves per integrator
XRN1 rstb prst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP1 rstb prst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN2 rst rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP2 rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrator 1 with DAC1 in its array
Xi1 inp inn t1 t1b s1 s1b se1 t2 t2b s2 s2b se2 t3 t3b s3 s3b se3
+ t4 t4b s4 s4b se4 t5 t5b s5 s5b se5 rst rstb cm cmb cms cmsb sum1p sum1n v1p v1n
+ vcmi vocm ib1 vdd vss td tdb sd sdb sed d db refp refn vcm int1_core

* integrator 2 and DAC2
Xi2 v1p v1n ti tib si sib sei rst rstb cm cmb cms cmsb sum2p sum2n v2p v2n vcmi vocm ib2 vdd vss int2
Xd2 d db ti tib si sib sei sum2p sum2n refp refn vcmi vdd vss dac n=4 cu=3.7

* quantizer
Xq v2p v2n pcmp d db vdd vss comparator

* output buffers, 100 fF at the pad in about 1 ns
XON1 doutb d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XOP1 doutb d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON2 dout doutb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOP2 dout doutb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFN1 fsb pfs vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFP1 fsb pfs vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFN2 fs fsb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFP2 fs fsb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends digsieve
