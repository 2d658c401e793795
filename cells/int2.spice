* int2: integrator 2

* input network: Cs2 and its switches, also v1's load in `alias`
.subckt int2_input v1p v1n t tb s sb se sump sumn vcmi vdd vss

* input switches
* v1 sits in the switches' dead band at ss_cold, so each PMOS half has its
* own n-well on the driven side. The left plate never sits more than 0.24 V
* above v1, so the plate-to-well junction stays off.
XSp v1p lp s sb vss tgwell wn=16 wp=40    $ NMOS half carries below 0.75 V; PMOS half in its own n-well on v1p
XSn v1n ln s sb vss tgwell wn=16 wp=40    $ same, n side
* dummy halves against the switches' kick on v1's common mode
* Each PMOS sits on v1 with its gate on s, so that its gate falls as the
* switch's PMOS gate rises and takes back the charge that edge puts on v1.
XDp v1p s v1p v1p sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=4.176 as=4.176 pd=30.54 ps=30.54    $ 0.6 of the switch's PMOS: v1's CM rises 14 mV at the edge at tt (40 um 12 mV, 14 um 35 mV)
XDn v1n s v1n v1n sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=4.176 as=4.176 pd=30.54 ps=30.54    $ same, n side
XTL lp ln t tb vdd vss tgate wn=2 wp=4      $ left plates shorted in transfer
XEp rp se vcmi vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ early bottom plate to VCMI, 0.12 um/Cu as integrator 1
XEn rn se vcmi vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ same
XTp rp t sump vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ transfer, 0.2 um/Cu as integrator 1
XTn rn t sumn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ same

* Cs2 = 10 Cu
XCSp rp lp sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 m=10    $ Cs2 = 10 Cu: a = 10/16 = 0.625
XCSn rn ln sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 m=10    $ same
* plates: 0.6 fF a unit of met3 or met4 and 5 fF to the switches
CWLp lp vss 11f
CWLn ln vss 11f
CWRp rp vss 11f
CWRn rn vss 11f
.ends int2_input

.subckt int2 v1p v1n t tb s sb se rst rstb cm cmb cms cmsb sump sumn outp outn vcmi vocm ib vdd vss

* No vcm port: v1 sits at VOCM (about 0.8 V), and left plates taken to VCM in
* transfer would walk the summing nodes' common mode 0.35 V below VCMI. The
* two left plates are shorted together instead, so only the differential
* charge moves.

XIN v1p v1n t tb s sb se sump sumn vcmi vdd vss int2_input

* Ci2 = 16 Cu
XCIp sump outp sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 m=16   $ Ci2 = 16 Cu
XCIn sumn outn sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 m=16   $ same

* reset and amplifier
XQSp sump rst vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ reset: summing nodes to VCMI (review R3)
XQSn sumn rst vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same
XQO outp outn rst rstb vdd vss tgate wn=2 wp=2              $ reset: outputs shorted, CM left to the CMFB
XOTA sumn sump outp outn cm cmb cms cmsb vocm ib vdd vss ota        $ inverting input on sump: non-inverting integrator

* estimated wiring, dropped once drawn
* summing nodes: 100 um of met2 from Cs2, DAC2, Ci2 and the reset switch to the OTA at 0.2 fF/um
CWSp sump vss 20f
CWSn sumn vss 20f
* outputs: Ci2's plates, the CMFB and 150 um to the comparator at 0.2 fF/um
CWOp outp vss 30f
CWOn outn vss 30f
.ends int2
