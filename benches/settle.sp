settle: charge transfer settling of each branch (specification, binding rows)
* int1_core + dac (n = 25) + bias + int2 and its dac (n = 4) as v1's load,
* seven nonov from ideal phases. Input at full scale, 0.85/0.05 V through 100
* ohm per side. After 4 periods of reset each branch transfers in turn in a
* window held 400 ns (so the final value is the settled one), windows 500 ns
* apart, in the product's order; the others track the input meanwhile.
* Slot 1 carries branch 1 and DAC1, with d = 0 so that DAC1's charge ADDS to
* branch 1's (the largest step: 38 Cu x 0.4 V per side; second review, case 3).
* Integrator 2 is switched as ph_i2 does (second review, case 3): it transfers
* in slots 1-2 and tracks v1 from the start of slot 3 on, loading it in slots
* 3 to 5. The CMFB refresh rises with slot 4 and falls 50 ns into slot 5, as ph_cm.
* benches/settle_fit.py reads v1 and prints, per slot, the last instant after
* the window opens at which |v1 - v1(end)| exceeds 0.1 % of that slot's step.
.include $ROOT/cells/dac.spice
.include $ROOT/cells/int2.spice
.param w1=2100n w2=2600n w3=3100n w4=3600n w5=4100n wl=400n
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias {ibias}
Vcm vcm 0 {vcm}
Vrp refp 0 {vrefp}
Vrn refn 0 {vrefn}
Vinp sp 0 {vrefp}
Vinn sn 0 {vrefn}
Rsp sp inp 100
Rsn sn inn 100
Vt1 ph1 0 PWL(0 0 {w1} 0 {w1+0.5n} {vdd} {w1+wl} {vdd} {w1+wl+0.5n} 0)
Vt2 ph2 0 PWL(0 0 {w2} 0 {w2+0.5n} {vdd} {w2+wl} {vdd} {w2+wl+0.5n} 0)
Vt3 ph3 0 PWL(0 0 {w3} 0 {w3+0.5n} {vdd} {w3+wl} {vdd} {w3+wl+0.5n} 0)
Vt4 ph4 0 PWL(0 0 {w4} 0 {w4+0.5n} {vdd} {w4+wl} {vdd} {w4+wl+0.5n} 0)
Vt5 ph5 0 PWL(0 0 {w5} 0 {w5+0.5n} {vdd} {w5+wl} {vdd} {w5+wl+0.5n} 0)
* integrator 2: transfers in slots 1-2 (its sample taken as slot 1 opens), tracks v1 from slot 3
Vi2 phi2 0 PWL(0 0 {w1} 0 {w1+0.5n} {vdd} {w3} {vdd} {w3+0.5n} 0)
* CMFB refresh (ph_cm, s6-s8): during reset as in the product, then rising
* with slot 4's window and falling 50 ns into slot 5's
Vcmp phcm 0 PWL(0 0 300n 0 300.5n {vdd} 450n {vdd} 450.5n 0 800n 0 800.5n {vdd} 950n {vdd} 950.5n 0
+ 1300n 0 1300.5n {vdd} 1450n {vdd} 1450.5n 0 1800n 0 1800.5n {vdd} 1950n {vdd} 1950.5n 0
+ {w4} 0 {w4+0.5n} {vdd} {w5+50n} {vdd} {w5+50.5n} 0)
Vrst rst 0 PWL(0 {vdd} 2000n {vdd} 2000.5n 0)
Vrstb rstb 0 PWL(0 0 2000n 0 2000.5n {vdd})
Xbias ibias vcmi vocm ib1 ib2 vdd vss bias
Xn1 ph1 t1 t1b s1 s1b se1 vdd vss nonov k=1
Xn2 ph2 t2 t2b s2 s2b se2 vdd vss nonov k=1.23
Xn3 ph3 t3 t3b s3 s3b se3 vdd vss nonov k=2.38
Xn4 ph4 t4 t4b s4 s4b se4 vdd vss nonov k=1.23
Xn5 ph5 t5 t5b s5 s5b se5 vdd vss nonov k=1
Xnd ph1 td tdb sd sdb sed vdd vss nonov k=1.9
Xni2 phi2 ti ti2b si si2b sei vdd vss nonov k=2.8
Xncm phcm cm cmb cms cmsb nc3 vdd vss nonov k=1
Xi1 inp inn t1 t1b s1 s1b se1 t2 t2b s2 s2b se2 t3 t3b s3 s3b se3
+ t4 t4b s4 s4b se4 t5 t5b s5 s5b se5 rst rstb cm cmb cms cmsb sump sumn v1p v1n
+ vcmi vocm ib1 vdd vss int1_core
* d = 0: DAC1's p side is precharged to REFP and falls to VCM in slot 1: it adds
Xd1 vss vdd td tdb sd sdb sed sump sumn refp refn vcmi vdd vss dac n=25
Xi2 v1p v1n ti ti2b si si2b sei rst rstb cm cmb cms cmsb s2p s2n v2p v2n vcmi vocm ib2 vdd vss int2
Xd2 vss vdd ti ti2b si si2b sei s2p s2n refp refn vcmi vdd vss dac n=4
.save v(v1p) v(v1n)
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 4600n 0 0.5n
let v1 = v(v1p) - v(v1n)
wrdata settle.txt v1
echo "settle_runs = 1"
.endc
.end
