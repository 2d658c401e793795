kick: the comparator's kickback onto integrator 2's outputs
* v1 is held at VOCM +- 25 mV through 100 ohm a side. The deck reads v2 at
* the rise of ph_cmp in period 3 (1750 ns) against its value 1 ns before;
* kick_resid_uv is what is left 5 ns before integrator 2's next transfer.
.include $ROOT/cells/dac.spice
.include $ROOT/cells/int2.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias {ibias}
Vrp refp 0 {vrefp}
Vrn refn 0 {vrefn}

* v1 from integrator 1, held
Ev1p v1ps 0 vocm 0 1
Vv1p v1pd v1ps 25m
Ev1n v1ns 0 vocm 0 1
Vv1n v1nd v1ns -25m
Rv1p v1pd v1p 100
Rv1n v1nd v1n 100

* ideal phases, 0.5 ns edges: ph_i2 s0-s3, ph_cmp s5-s7, ph_cm s6-s8
Vi2 phi2 0 PULSE(0 {vdd} 0 0.5n 0.5n 199.5n 500n)
Vcmp pcmp 0 PULSE(0 {vdd} 250n 0.1n 0.1n 150n 500n)
Vcmc phcm 0 PULSE(0 {vdd} 300n 0.5n 0.5n 149.5n 500n)
Vrst rst 0 PWL(0 {vdd} 1000n {vdd} 1000.5n 0)
Vrstb rstb 0 PWL(0 0 1000n 0 1000.5n {vdd})

Xbias ibias vcmi vocm ib1 ib2 vdd vss bias
Vib1 ib1 vdd 0
Xni2 phi2 ti tib si sib sei vdd vss nonov k=2.8
Xncm phcm cm cmb cms cmsb nc3 vdd vss nonov k=2.46
Xi2 v1p v1n ti tib si sib sei rst rstb cm cmb cms cmsb s2p s2n v2p v2n vcmi vocm ib2 vdd vss int2
Xd2 d db ti tib si sib sei s2p s2n refp refn vcmi vdd vss dac n=4 cu=3.7
Xq v2p v2n pcmp d db vdd vss comparator

* phase lines as in digsieve
CWti ti vss 15f
CWtib tib vss 15f
CWsi si vss 15f
CWsib sib vss 15f
CWsei sei vss 15f
CWcm cm vss 20f
CWcmb cmb vss 20f
CWcms cms vss 20f
CWcmsb cmsb vss 20f

.ic v(xq.q)=0 v(xq.qb)={vdd}
.save v(v2p) v(v2n) v(d)
.control
tran 0.1n 2000n 1500n 0.1n
let v2d = v(v2p) - v(v2n)
let v2c = (v(v2p) + v(v2n))/2
meas tran d0 find v2d at=1749n
meas tran c0 find v2c at=1749n
meas tran dmax max v2d from=1750n to=1900n
meas tran dmin min v2d from=1750n to=1900n
meas tran cmax max v2c from=1750n to=1900n
meas tran cmin min v2c from=1750n to=1900n
meas tran ddec find v2d at=1752n
meas tran dres find v2d at=1995n
let ex = vector(4)
let ex[0] = dmax - d0
let ex[1] = d0 - dmin
let ex[2] = cmax - c0
let ex[3] = c0 - cmin
let kick_diff_uv = 1e6*vecmax(ex[0,1])
let kick_cm_mv = 1e3*vecmax(ex[2,3])
let kick_diff_dec_uv = 1e6*(ddec - d0)
let kick_resid_uv = 1e6*abs(dres - d0)
let v2_diff_mv = 1e3*d0
print kick_diff_uv kick_cm_mv kick_diff_dec_uv kick_resid_uv v2_diff_mv
.endc
.end
