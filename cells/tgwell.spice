* tgwell: transmission gate, PMOS well on terminal a
.subckt tgwell a b en enb vss wn=1 wp=1

* Keep b less than about 0.3 V above a, or the PMOS's b-side junction to
* its well conducts.

* junction areas, fingers of at most 5 um
.func nfg(w) {max(1, ceil(w/5 - 1e-9))}
.func jad(w) {ceil(nfg(w)/2)*w/nfg(w)*0.29}
.func jas(w) {(nfg(w) + 1 - ceil(nfg(w)/2))*w/nfg(w)*0.29}
.func jpd(w) {ceil(nfg(w)/2)*2*(w/nfg(w) + 0.29)}
.func jps(w) {(nfg(w) + 1 - ceil(nfg(w)/2))*2*(w/nfg(w) + 0.29)}

* switch
XMN a en  b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={jad(wn)} as={jas(wn)} pd={jpd(wn)} ps={jps(wn)}
XMP a enb b a   sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={jad(wp)} as={jas(wp)} pd={jpd(wp)} ps={jps(wp)}

* n-well on a, 0.18 um beyond the diffusion, 0.6 um tap strip
* The kit's pd2nw subcircuit is the plain library's ps2nw junction with its corner.
.func wellw(w) {w/nfg(w) + 0.36}
.func welll(w) {nfg(w)*0.15 + (nfg(w) + 1)*0.29 + 0.96}
XDW vss a sky130_fd_pr__model__parasitic__diode_pd2nw area={wellw(wp)*welll(wp)} perim={2*(wellw(wp) + welll(wp))}
.ends tgwell
