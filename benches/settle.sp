settle: charge transfer settling of each branch, with DAC1 in slot 1
.include $ROOT/cells/dac.spice
.include $ROOT/cells/int2.spice

* transfer windows, each held 400 ns, in the product's order
.param w1=2100n w2=2600n w3=3100n w4=3600n w5=4100n wl=400n
* input common mode offset from VCM
.param vin_cm_offset=0
.options klu

* supplies, references and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias {ibias}
Vcm vcm 0 {vcm}
Vrp refp 0 {vrefp}
Vrn refn 0 {vrefn}

* input at full scale through 100 ohm a side
Vinp sp 0 {vrefp + vin_cm_offset}
Vinn sn 0 {vrefn + vin_cm_offset}
Rsp sp inp 100
Rsn sn inn 100

* phases: each branch transfers once, the others track meanwhile
Vt1 ph1 0 PWL(0 0 {w1} 0 {w1+0.5n} {vdd} {w1+wl} {vdd} {w1+wl+0.5n} 0)
Vt2 ph2 0 PWL(0 0 {w2} 0 {w2+0.5n} {vdd} {w2+wl} {vdd} {w2+wl+0.5n} 0)
Vt3 ph3 0 PWL(0 0 {w3} 0 {w3+0.5n} {vdd} {w3+wl} {vdd} {w3+wl+0.5n} 0)
Vt4 ph4 0 PWL(0 0 {w4} 0 {w4+0.5n} {vdd} {w4+wl} {vdd} {w4+wl+0.5n} 0)
Vt5 ph5 0 PWL(0 0 {w5} 0 {w5+0.5n} {vdd} {w5+wl} {vdd} {w5+wl+0.5n} 0)
* integrator 2: transfers in slots 1-2 and tracks v1 from slot 3, as ph_i2 does
Vi2 phi2 0 PWL(0 0 {w1} 0 {w1+0.5n} {vdd} {w3} {vdd} {w3+0.5n} 0)
* CMFB refresh (ph_cm, s6-s8): during reset as in the product, then rising
* with slot 4's window and falling 50 ns into slot 5's
Vcmp phcm 0 PWL(0 0 300n 0 300.5n {vdd} 450n {vdd} 450.5n 0 800n 0 800.5n {vdd} 950n {vdd} 950.5n 0
+ 1300n 0 1300.5n {vdd} 1450n {vdd} 1450.5n 0 1800n 0 1800.5n {vdd} 1950n {vdd} 1950.5n 0
+ {w4} 0 {w4+0.5n} {vdd} {w5+50n} {vdd} {w5+50.5n} 0)
* reset for four periods
Vrst rst 0 PWL(0 {vdd} 2000n {vdd} 2000.5n 0)
Vrstb rstb 0 PWL(0 0 2000n 0 2000.5n {vdd})

* bias and drivers
Xbias ibias vcmi vocm ib1 ib2 vdd vss bias
Xn1 ph1 t1 t1b s1 s1b se1 vdd vss nonov k=2
Xn2 ph2 t2 t2b s2 s2b se2 vdd vss nonov k=2.46
Xn3 ph3 t3 t3b s3 s3b se3 vdd vss nonov k=4.77
Xn4 ph4 t4 t4b s4 s4b se4 vdd vss nonov k=2.46
Xn5 ph5 t5 t5b s5 s5b se5 vdd vss nonov k=2
Xnd ph1 td tdb sd sdb sed vdd vss nonov k=3.8
Xni2 phi2 ti ti2b si si2b sei vdd vss nonov k=2.8
Xncm phcm cm cmb cms cmsb nc3 vdd vss nonov k=2.46

* integrators and DAC2
* With d = 0, DAC1's p side is precharged to REFP and falls to VCM in slot 1,
* so its charge adds to branch 1's: the largest step of the five.
Xi1 inp inn t1 t1b s1 s1b se1 t2 t2b s2 s2b se2 t3 t3b s3 s3b se3
+ t4 t4b s4 s4b se4 t5 t5b s5 s5b se5 rst rstb cm cmb cms cmsb sump sumn v1p v1n
+ vcmi vocm ib1 vdd vss td tdb sd sdb sed vss vdd refp refn vcm int1_core
Xi2 v1p v1n ti ti2b si si2b sei rst rstb cm cmb cms cmsb s2p s2n v2p v2n vcmi vocm ib2 vdd vss int2
Xd2 vss vdd ti ti2b si si2b sei s2p s2n refp refn vcmi vdd vss dac n=4 cu=3.7

* phase lines to the core's edge, as in digsieve: 50 um of met1 at 0.1 fF/um
CWt1 t1 vss 5f
CWt1b t1b vss 5f
CWs1 s1 vss 5f
CWs1b s1b vss 5f
CWse1 se1 vss 5f
CWt2 t2 vss 5f
CWt2b t2b vss 5f
CWs2 s2 vss 5f
CWs2b s2b vss 5f
CWse2 se2 vss 5f
CWt3 t3 vss 5f
CWt3b t3b vss 5f
CWs3 s3 vss 5f
CWs3b s3b vss 5f
CWse3 se3 vss 5f
CWt4 t4 vss 5f
CWt4b t4b vss 5f
CWs4 s4 vss 5f
CWs4b s4b vss 5f
CWse4 se4 vss 5f
CWt5 t5 vss 5f
CWt5b t5b vss 5f
CWs5 s5 vss 5f
CWs5b s5b vss 5f
CWse5 se5 vss 5f
* DAC1's phase lines to the core's edge, as the branches'
CWtd td vss 5f
CWtdb tdb vss 5f
CWsd sd vss 5f
CWsdb sdb vss 5f
CWsed sed vss 5f
* CMFB phase lines, from the core's edge to integrator 2: 200 um of met1 at 0.1 fF/um
CWcm cm vss 20f
CWcmb cmb vss 20f
CWcms cms vss 20f
CWcmsb cmsb vss 20f
* integrator 2's and DAC2's phase lines: 150 um of met1 at 0.1 fF/um
CWti ti vss 15f
CWtib ti2b vss 15f
CWsi si vss 15f
CWsib si2b vss 15f
CWsei sei vss 15f

* tail replica: one 20/1 um finger at the tail's gate and drain voltages, on
* its own supply. The drawn core's devices carry no schematic names, so the
* tail's Vdsat is read from this copy.
Etrg trg 0 ib1 0 1
Etrd trd 0 xi1.xota.xa.cs 0 1
Vtrs trs 0 {vdd}
XMtr trd trg trs trs sky130_fd_pr__pfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74

* saved nodes
.save v(v1p) v(v1n) v(sump) v(sumn) v(vcmi) v(vdd) v(xi1.xota.xa.cs) @m.xmtr.msky130_fd_pr__pfet_01v8[vdsat]

* five windows after reset
.control
set wr_singlescale
set wr_vecnames
echo "settle: five transfer windows after four periods of reset"
tran 0.5n 4600n 0 0.5n
let v1 = v(v1p) - v(v1n)
let tail_vsd = v(vdd) - v(xi1.xota.xa.cs)
let tail_vdsat = @m.xmtr.msky130_fd_pr__pfet_01v8[vdsat]
let sum_cm = (v(sump) + v(sumn))/2 - v(vcmi)
wrdata settle.txt v1 tail_vsd tail_vdsat sum_cm
echo "settle_runs = 1"

* v1's common-mode kick as integrator 2's input switch opens (w1) and closes (w3)
let v1_cm = (v(v1p) + v(v1n))/2
meas tran v1cm_open0 find v1_cm at=2098n
meas tran v1cm_open_max max v1_cm from=2100n to=2130n
meas tran v1cm_open_min min v1_cm from=2100n to=2130n
meas tran v1cm_close0 find v1_cm at=3098n
meas tran v1cm_close_max max v1_cm from=3100n to=3130n
meas tran v1cm_close_min min v1_cm from=3100n to=3130n
let kick = vector(4)
let kick[0] = v1cm_open_max - v1cm_open0
let kick[1] = v1cm_open0 - v1cm_open_min
let kick[2] = v1cm_close_max - v1cm_close0
let kick[3] = v1cm_close0 - v1cm_close_min
let v1cm_kick_open_mv = 1000*vecmax(kick[0,1])
let v1cm_kick_close_mv = 1000*vecmax(kick[2,3])
print v1cm_kick_open_mv v1cm_kick_close_mv
.endc
.end
