* bias: the IP's bias cell (architecture section 4; review R2, R6)
* Ports (fixed order): ibias vcmi vocm ib1 ib2 vdd vss
*   ibias  IBIAS is pushed into this pin (10 uA tt, 8 uA ss_cold, 12 uA ff_hot)
*   vcmi   summing-node common mode: VDD - Vsg(input-pair replica) - Vdrop,
*          Vdrop ~ Vdsat(tail) + 0.1 V, held at or below ~0.6 V by a shunt
*   vocm   output common mode, ~0.8-0.9 V: a two-NMOS-diode divider of VDD
*   ib1, ib2  each sinks a 1:1 copy of IBIAS out of one OTA's ib pin
* No self-biased loop: every branch is fed from IBIAS or from VDD through
* diodes, so there is no zero-current state to start from.
* No poly resistors (res_xhigh_po is broken in ngspice, known traps).
.subckt bias ibias vcmi vocm ib1 ib2 vdd vss
* IBIAS diode and 1:1 mirrors. L = 4 for output resistance: the OTA's ib pin
* sits at VDD - Vsg(PMOS diode), ~0.4 V at ss_cold, ~0.7 V at tt, so the
* mirror works at a lower Vds than its diode and long L keeps the error small.
XMN0  ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4
XMN1  ib1   ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4
XMN2  ib2   ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4
* VCMI replica: XMNR sinks 1 x IBIAS through the input-pair replica XMPR
* (48/0.5 at 25 uA in the OTA -> 19.2/0.5 at 10 uA: same current density,
* body on its source as in the OTA). Its source sits Vdrop below VDD across
* XMPD, a PMOS in triode (gate at VSS) sized for ~0.2 V at 10 uA: the tail's
* Vdsat (~0.1 V) plus the 0.1 V margin of review R2.
XMNR  vcmi  ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4
XMPR  vcmi  vcmi  sr  sr  sky130_fd_pr__pfet_01v8 w=19.2 l=0.5
XMPD  sr    vss   vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=3
* upper clamp: an NMOS diode that draws current once vcmi passes ~0.6 V
* (high VDD, fast corner); the extra current raises Vdrop and Vsg(replica)
XMNS  vcmi  vcmi  vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5
* VOCM: two NMOS diodes in series across VDD; the upper one's body effect
* puts the tap a little below VDD/2 (~0.8 V at 1.62 V)
XMV1  vdd   vdd   vocm vss sky130_fd_pr__nfet_01v8 w=1 l=8
XMV2  vocm  vocm  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=8
* decoupling: switched capacitors dump charge on both nodes once per period
XCD1a vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD1b vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2a vocm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2b vocm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends bias
