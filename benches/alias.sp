alias: alias rejection of the front end and integrator 1 (specification, Product)
* The phases ph_t1..ph_t5 are shifted by +10, -10, +10, +10, -10 ps: 20 ps
* between branches in the sign pattern that costs the most rejection with
* ideal taps (benches/alias_fit.py, skew_pattern()).
.include $ROOT/cells/dac.spice
.include $ROOT/cells/int2.spice
.param fin=31.25k ain=0.1
.param rsrc=100
.param d1=10p d2=-10p d3=10p d4=10p d5=-10p
.options klu
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias {ibias}
Vcm vcm 0 {vcm}
Vrp refp 0 {vcm}
Vrn refn 0 {vcm}
* differential sine about VCM, rsrc a side (100 ohm, the datasheet's maximum source)
Vinp sp 0 SIN({vcm} {ain/2} {fin} 0 0 0)
Vinn sn 0 SIN({vcm} {-ain/2} {fin} 0 0 0)
Rsp sp inp {rsrc}
Rsn sn inn {rsrc}
* ideal phases, 0.5 ns edges: ph_tk high in slot pair k (architecture section 3)
Vt1 ph1 0 PULSE(0 {vdd} {0n+d1} 0.5n 0.5n 99.5n 500n)
Vt2 ph2 0 PULSE(0 {vdd} {100n+d2} 0.5n 0.5n 99.5n 500n)
Vt3 ph3 0 PULSE(0 {vdd} {200n+d3} 0.5n 0.5n 99.5n 500n)
Vt4 ph4 0 PULSE(0 {vdd} {300n+d4} 0.5n 0.5n 99.5n 500n)
Vt5 ph5 0 PULSE(0 {vdd} {400n+d5} 0.5n 0.5n 99.5n 500n)
* integrator 2's phase ph_i2: transfer in s0-s3, tracking v1 from s4
Vi2 phi2 0 PULSE(0 {vdd} 0 0.5n 0.5n 199.5n 500n)
* CMFB refresh ph_cm: s6-s8 (rtl/clkgen.sv gives the reason)
Vcmp phcm 0 PULSE(0 {vdd} 300n 0.5n 0.5n 149.5n 500n)
Vrst rst 0 PWL(0 {vdd} 2000n {vdd} 2000.5n 0)
Vrstb rstb 0 PWL(0 0 2000n 0 2000.5n {vdd})
Xbias ibias vcmi vocm ib1 ib2 vdd vss bias
Xn1 ph1 t1 t1b s1 s1b se1 vdd vss nonov k=2
Xn2 ph2 t2 t2b s2 s2b se2 vdd vss nonov k=2.46
Xn3 ph3 t3 t3b s3 s3b se3 vdd vss nonov k=4.77
Xn4 ph4 t4 t4b s4 s4b se4 vdd vss nonov k=2.46
Xn5 ph5 t5 t5b s5 s5b se5 vdd vss nonov k=2
Xnd ph1 td tdb sd sdb sed vdd vss nonov k=3.8
Xni2 phi2 ti tib si sib sei vdd vss nonov k=2.8
Xncm phcm cm cmb cms cmsb nc3 vdd vss nonov k=2.46
Xi1 inp inn t1 t1b s1 s1b se1 t2 t2b s2 s2b se2 t3 t3b s3 s3b se3
+ t4 t4b s4 s4b se4 t5 t5b s5 s5b se5 rst rstb cm cmb cms cmsb sump sumn v1p v1n
+ vcmi vocm ib1 vdd vss td tdb sd sdb sed vss vdd refp refn vcm int1_core
* next stage: integrator 2's input network on v1
* Its summing nodes are an ideal virtual ground at VCMI, which loads the
* VCMI buffer no more than the product's OTA does.
Xi2in v1p v1n ti tib si sib sei s2p s2n vcmi vdd vss int2_input
Es2p s2p 0 vcmi 0 1
Es2n s2n 0 vcmi 0 1
* integrator 2's OTA bias output has a matching dummy load
Vib2 ib2 vdd 0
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
* integrator 2's phase lines, as in digsieve: 150 um of met1 at 0.1 fF/um
CWti ti vss 15f
CWtib tib vss 15f
CWsi si vss 15f
CWsib sib vss 15f
CWsei sei vss 15f
.save v(v1p) v(v1n)
.control
set wr_singlescale
set wr_vecnames
tran 1n 34.6u 0 2n
let v1 = v(v1p) - v(v1n)
wrdata alias_in.txt v1
alterparam fin=1.9625meg
alterparam ain=0.4
reset
tran 1n 34.6u 0 2n
let v1 = v(v1p) - v(v1n)
wrdata alias_al.txt v1
echo "alias_runs = 2"
.endc
.end
