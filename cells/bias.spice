* bias: currents, VCMI and VOCM
.subckt bias ibias vcmi vocm ib1 ib2 vdd vss

* Every branch is fed from IBIAS or from VDD through diodes: no self-biased
* loop, so no zero-current state to start from.

* IBIAS diode and 1:1 mirrors
* L = 4 um: the OTA's ib pin sits at VDD - Vsg, about 0.4 V at ss_cold, so
* the mirrors work at a lower Vds than their diode.
XMN0  ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMN1  ib1   ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMN2  ib2   ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=1.45 as=2.9 pd=10.58 ps=21.16

* VCMI replica: VDD - Vsg(input pair) - Vdrop
* XMPR carries IBIAS at the input pair's current density, its body on its
* source; XMPD, a PMOS in triode, drops the tail's Vdsat plus 0.1 V.
XMNR  vcmr  ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMPR  vcmr  vcmr  sr  sr  sky130_fd_pr__pfet_01v8 w=19.2 l=0.5 ad=2.784 as=4.176 pd=20.36 ps=30.54
XMPD  sr    vss   vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=3 ad=1.044 as=1.044 pd=7.78 ps=7.78

* upper clamp near 0.6 V
XMNS  vcmr  vcmr  vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=1.45 as=2.9 pd=10.58 ps=21.16

* VCMI buffer
* Drive VCMI from a unity-gain amplifier, not from the replica itself: the
* replica can only sink its IBIAS, and the output common mode's rise in
* reset pushed about 9 pC through the summing nodes into VCMI, which then
* held them 0.13 V high after reset (settle, ss_cold). The buffer's pair and
* tail copy the OTA's, so its tail has the OTA's headroom.
XMN3  bp    ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=1.45 as=2.9 pd=10.58 ps=21.16
XBPD  bp    bp    vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74
XBT1  bt    bp    vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74
XBT2  bt    bp    vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74
XB1   bd    vcmr  bt  bt  sky130_fd_pr__pfet_01v8 w=19.2 l=0.5 ad=2.784 as=4.176 pd=20.36 ps=30.54
XB2   vcmi  vcmi  bt  bt  sky130_fd_pr__pfet_01v8 w=19.2 l=0.5 ad=2.784 as=4.176 pd=20.36 ps=30.54
XBN1  bd    bd    vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XBN2  vcmi  bd    vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* VOCM: two NMOS diodes across VDD
XMV1  vdd   vdd   vocm vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV2  vocm  vocm  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decoupling
XCD1a vcmr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD1b vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2a vocm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2b vocm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends bias
