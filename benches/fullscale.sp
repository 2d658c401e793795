fullscale: DAC1's full scale against the input taps (project row full_scale)
* Three runs read v1's step over the first period after reset: +0.4 V and
* -0.4 V with REFP = REFN = VCM, then -0.4 V with the references on. The
* first two give the taps' step free of the offset that charge injection
* leaves in every period, and the last two give DAC1's step, the same
* period's offset dropping out.
.param vin=0.4 ref_on=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias {ibias}
Vcm vcm 0 {vcm}
Vrp refp 0 {vcm + ref_on*(vrefp - vcm)}
Vrn refn 0 {vcm + ref_on*(vrefn - vcm)}
Vinp sp 0 {vcm + vin/2}
Vinn sn 0 {vcm - vin/2}
Rsp sp inp 100
Rsn sn inn 100

* ideal phases, 0.5 ns edges, as the alias bench's without skew
Vt1 ph1 0 PULSE(0 {vdd} 0n 0.5n 0.5n 99.5n 500n)
Vt2 ph2 0 PULSE(0 {vdd} 100n 0.5n 0.5n 99.5n 500n)
Vt3 ph3 0 PULSE(0 {vdd} 200n 0.5n 0.5n 99.5n 500n)
Vt4 ph4 0 PULSE(0 {vdd} 300n 0.5n 0.5n 99.5n 500n)
Vt5 ph5 0 PULSE(0 {vdd} 400n 0.5n 0.5n 99.5n 500n)
Vcmp phcm 0 PULSE(0 {vdd} 300n 0.5n 0.5n 149.5n 500n)
* d falls at s5 of the period before the measured one, when the comparator
* decides, so DAC1's plates take the new reference in the 250 ns that the
* product leaves them
Vd d 0 PWL(0 {vdd} 750n {vdd} 750.5n 0)
Vdb db 0 PWL(0 0 750n 0 750.5n {vdd})
Vrst rst 0 PWL(0 {vdd} 1000n {vdd} 1000.5n 0)
Vrstb rstb 0 PWL(0 0 1000n 0 1000.5n {vdd})

* circuit
Xbias ibias vcmi vocm ib1 ib2 vdd vss bias
Xn1 ph1 t1 t1b s1 s1b se1 vdd vss nonov k=2
Xn2 ph2 t2 t2b s2 s2b se2 vdd vss nonov k=2.46
Xn3 ph3 t3 t3b s3 s3b se3 vdd vss nonov k=4.77
Xn4 ph4 t4 t4b s4 s4b se4 vdd vss nonov k=2.46
Xn5 ph5 t5 t5b s5 s5b se5 vdd vss nonov k=2
Xnd ph1 td tdb sd sdb sed vdd vss nonov k=3.8
Xncm phcm cm cmb cms cmsb nc3 vdd vss nonov k=2.46
Xi1 inp inn t1 t1b s1 s1b se1 t2 t2b s2 s2b se2 t3 t3b s3 s3b se3
+ t4 t4b s4 s4b se4 t5 t5b s5 s5b se5 rst rstb cm cmb cms cmsb sump sumn v1p v1n
+ vcmi vocm ib1 vdd vss td tdb sd sdb sed d db refp refn vcm int1_core
Vib2 ib2 vdd 0

* phase lines to the core's edge: 50 um of met1 at 0.1 fF/um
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
CWtd td vss 5f
CWtdb tdb vss 5f
CWsd sd vss 5f
CWsdb sdb vss 5f
CWsed sed vss 5f
CWcm cm vss 20f
CWcmb cmb vss 20f
CWcms cms vss 20f
CWcmsb cmsb vss 20f
.save v(v1p) v(v1n) v(inp) v(inn)
.control
set num_threads=1

* inputs +-0.4 V with DAC1 at no charge, then -0.4 V with DAC1 on
tran 1n 1500n 0 2n
let v1 = v(v1p) - v(v1n)
meas tran v1_start find v1 at=999n
meas tran v1_end find v1 at=1499n
let vind = v(inp) - v(inn)
meas tran vin_pos find vind at=1499n
let step_pos = v1_end - v1_start
let vin_dc = vin_pos
* each run's figures go on as variables: reset starts a new plot
set step_pos = "$&step_pos"
set vin_dc = "$&vin_dc"
alterparam vin=-0.4
reset
tran 1n 1500n 0 2n
let v1 = v(v1p) - v(v1n)
meas tran v1_start find v1 at=999n
meas tran v1_end find v1 at=1499n
let step_neg = v1_end - v1_start
set step_neg = "$&step_neg"
alterparam ref_on=1
reset
tran 1n 1500n 0 2n
let v1 = v(v1p) - v(v1n)
meas tran v1_start find v1 at=999n
meas tran v1_end find v1 at=1499n
let step_dac_neg = v1_end - v1_start
set step_dac_neg = "$&step_dac_neg"

* steps and full scale
let step_input = ($step_pos - $step_neg)/2
let step_dac = $step_dac_neg - $step_neg
let full_scale = $vin_dc*step_dac/step_input
let step_input_mv = 1000*step_input
let step_dac_mv = 1000*step_dac
let offset_mv = 1000*($step_pos + $step_neg)/2
print step_input_mv step_dac_mv offset_mv
print full_scale
.endc
.end
