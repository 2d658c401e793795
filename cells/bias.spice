* bias: currents, VCMI and VOCM

* VCMI buffer, 10 uA a side
* fb is the follower's feedback gate, apart from out so that `loop` can break it
.subckt vcmi_buffer in fb out ibias vdd vss
XMN3  bp    ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=1.45 as=2.9 pd=10.58 ps=21.16
XBPD  bp    bp    vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74
XBT1  bt    bp    vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74
XBT2  bt    bp    vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74
XB1   bd    in    bt  bt  sky130_fd_pr__pfet_01v8 w=19.2 l=0.5 ad=2.784 as=4.176 pd=20.36 ps=30.54
XB2   out   fb    bt  bt  sky130_fd_pr__pfet_01v8 w=19.2 l=0.5 ad=2.784 as=4.176 pd=20.36 ps=30.54
XBN1  bd    bd    vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XBN2  out   bd    vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends vcmi_buffer

.subckt bias ibias vcmi vocm ib1 ib2 vdd vss

* Every branch hangs from IBIAS, or from VDD through diodes: no loop biases
* itself, so there is no zero-current state to start from.

* IBIAS diode and mirrors, 10 uA
XMN0  ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMN1  ib1   ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMN2  ib2   ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=1.45 as=2.9 pd=10.58 ps=21.16

* VCMI replica, VDD less the pair's Vsg and the tail's drop
XMNR  vcmr  ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMPR  vcmr  vcmr  sr  sr  sky130_fd_pr__pfet_01v8 w=19.2 l=0.5 ad=2.784 as=4.176 pd=20.36 ps=30.54
* XMPD's drop lowers VCMI, and each millivolt of it is a millivolt of the
* OTA tail's margin. At 3.6 um the tail kept 83 mV at rest at ss_cold, and
* the summing nodes' kicks in slots 1 and 4 left 23 mV of it. 2.6 um lowers
* VCMI by 109 mV at ss_cold and 53 mV at tt.
XMPD  sr    vss   vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=3 ad=0.754 as=0.754 pd=5.78 ps=5.78

* clamp near 0.6 V
XMNS  vcmr  vcmr  vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=1.45 as=2.9 pd=10.58 ps=21.16

* VCMI buffer
* Drive VCMI from a buffer, not from the replica, which only sinks its IBIAS.
* At the end of reset the summing nodes push charge into VCMI, and the bare
* replica then held them 0.13 V high.
XBUF  vcmr  vcmi  vcmi  ibias vdd vss vcmi_buffer

* VOCM, two NMOS diodes, 1 uA
XMV1  vdd   vdd   vocm vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV2  vocm  vocm  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decoupling
XCD1a vcmr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD1b vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2a vocm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2b vocm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends bias
