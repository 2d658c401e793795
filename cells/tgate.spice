* tgate: transmission gate
.subckt tgate a b en enb vdd vss wn=1 wp=1

* junction areas, fingers of at most 5 um
.func nfg(w) {max(1, ceil(w/5 - 1e-9))}
.func jad(w) {ceil(nfg(w)/2)*w/nfg(w)*0.29}
.func jas(w) {(nfg(w) + 1 - ceil(nfg(w)/2))*w/nfg(w)*0.29}
.func jpd(w) {ceil(nfg(w)/2)*2*(w/nfg(w) + 0.29)}
.func jps(w) {(nfg(w) + 1 - ceil(nfg(w)/2))*2*(w/nfg(w) + 0.29)}

* switch
XMN a en  b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={jad(wn)} as={jas(wn)} pd={jpd(wn)} ps={jps(wn)}
XMP a enb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={jad(wp)} as={jas(wp)} pd={jpd(wp)} ps={jps(wp)}
.ends tgate
