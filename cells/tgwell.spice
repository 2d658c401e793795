* tgwell: transmission gate whose PMOS sits in its own n-well tied to
* terminal a, for switches that must conduct in the dead band of review R1
* (0.75..1.0 V at ss, -40 C, 1.62 V), where a PMOS with its well on VDD has
* Vbs up to 0.9 V of body effect and a plain TG reaches tens of kohm.
* Used for DAC's REFP precharge switches (a = REFP, a DC node) and for
* integrator 2's input switches (a = v1p or v1n, the driven side).
* Condition of use: terminal b never rises more than about 0.3 V above a, so
* the PMOS's b-side junction to its well stays off.
* Ports: a b en enb vss. Parameters wn, wp in um (set by the user cell).
* L = 0.15 um: least Ron per gate charge.
.subckt tgwell a b en enb vss wn=1 wp=1
XMN a en  b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMP a enb b a   sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends tgwell
