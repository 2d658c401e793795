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
* junction areas: 0.29 um of diffusion beside each gate, fingers of at most 5 um
.func nfg(w) {max(1, ceil(w/5 - 1e-9))}
.func jad(w) {ceil(nfg(w)/2)*w/nfg(w)*0.29}
.func jas(w) {(nfg(w) + 1 - ceil(nfg(w)/2))*w/nfg(w)*0.29}
.func jpd(w) {ceil(nfg(w)/2)*2*(w/nfg(w) + 0.29)}
.func jps(w) {(nfg(w) + 1 - ceil(nfg(w)/2))*2*(w/nfg(w) + 0.29)}
XMN a en  b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={jad(wn)} as={jas(wn)} pd={jpd(wn)} ps={jps(wn)}
XMP a enb b a   sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={jad(wp)} as={jas(wp)} pd={jpd(wp)} ps={jps(wp)}
* n-well on terminal a: 0.18 um beyond the PMOS's diffusion, and a 0.6 um tap strip
* The kit's pd2nw subcircuit is its n-well to p-well and substrate junction,
* the same as the ps2nw diode of the plain ngspice library, with its corner.
.func wellw(w) {w/nfg(w) + 0.36}
.func welll(w) {nfg(w)*0.15 + (nfg(w) + 1)*0.29 + 0.96}
XDW vss a sky130_fd_pr__model__parasitic__diode_pd2nw area={wellw(wp)*welll(wp)} perim={2*(wellw(wp) + welll(wp))}
.ends tgwell
