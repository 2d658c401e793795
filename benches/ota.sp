ota: open-loop gain, GBW, operating point, CMFB settling and start-up of the integrator OTA
* A: open loop on 3.2 pF a side, both loops closed at DC only (servos, 1 GH)
* B: the cell in integrator 1's network, ph_cm running, ctl from either rail,
*    reset for six periods, as the clock generator holds it, then released
* C: as B from the low rail, supply and IBIAS ramped from 0 V in 1 us
.param vin_cm_offset=0 sum_cm_share=0.001
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Ibias vdd ibm {ibias}
Vmib ibm ibias 0
Xb ibias vcmi vocm ib1m ib2m vdd 0 bias
Vmi1 ib1 ib1m 0
Vmi2 ib2 ib2m 0
Vcmx vcmx vcmi {vin_cm_offset*sum_cm_share}
* --- A: integrator 1's amplifier, open loop, 3.2 pF a side
* The input pair sits at VCMI plus sum_cm_share of the input's CM offset;
* gain_swing_db is read at +-0.235 V a side.
Xa inp inn outp outn ctl cnom ib1 vdda 0 ota_amp k=4
Xc outp outn ctl cnom 0 vdd vdd 0 vocm vdd 0 ota_cmfb wn=6.72 wp=16
CLp outp 0 3.2p
CLn outn 0 3.2p
Ep inp1 vcmx nflt 0 -0.5
Vap inp inp1 dc 0 ac 0.5
En inn1 vcmx nflt 0 0.5
Van inn inn1 dc 0 ac 0.5 180
Eerr nerr 0 outp outn 1
Vtgt nerr nerr2 dc 0
Lsv nerr2 nflt 1e9
Csv nflt 0 1e9
Bcm nctl 0 v='max(0.1, min(v(vdd)-0.1, v(cnom) + 20*((v(outp)+v(outn))/2 - v(vocm))))'
Lcm nctl ctl 1e9
.nodeset v(ctl)=1.0
* --- integrator 1's network, as in the drawn core (extraction at tt)
* Summing nodes: Ci1, own capacitance, one branch in transfer (branch 5,
* left plates shorted p to n, floating in CM). Per period the branches and
* DAC1 bring 1.02 pF a side back from VCMI (left-plate nodes 1.69 pF, right
* plates 0.17 pF a side): 0.49 Mohm a side. Integrator 2's input tracks v1.
* Reset: the core's switches, summing nodes to VCMI, outputs shorted.
.include $ROOT/cells/int2.spice
.subckt i1net outp outn sump sumn rst rstb vcmi vcm vdd vss nbr=13 cl=195f csum=224f
XCip sump outp sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 m=125
XCin sumn outn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 m=125
XCbp sump lft sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 m={nbr}
XCbn sumn lft sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 m={nbr}
CLft lft vss {cl}
Llft vcm lft 1e9
CPp sump vss {csum}
CPn sumn vss {csum}
Rrp sump vcmi 490k
Rrn sumn vcmi 490k
Xi2in outp outn vss vdd vdd vss vdd vcmi vcmi vcmi vdd vss int2_input
CWp outp vss 0.43p
CWn outn vss 0.43p
XQSp sump rst vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQSn sumn rst vcmi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQO outp outn rst rstb vdd vss tgate wn=4 wp=4
.ends i1net
* --- B: the whole cell in integrator 1's network, ph_cm running, ctl from
* the low rail (X2) and from the high rail (X4)
Vvcm vcm 0 {vcm}
X2 s2n s2p o2p o2n cm cmb cms cmsb vocm ib2 vdd 0 ota k=4 wn=6.72 wp=16
Xn2 o2p o2n s2p s2n rst rstb vcmi vcm vdd 0 i1net
Ibias4 vdd ibias4 {ibias}
Xb4 ibias4 vcmi4 vocm4 ib14 ib24 vdd 0 bias
XMd4 ib24 ib24 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74
X4 s4n s4p o4p o4n cm cmb cms cmsb vocm4 ib14 vdd 0 ota k=4 wn=6.72 wp=16
Xn4 o4p o4n s4p s4n rst rstb vcmi4 vcm vdd 0 i1net
Vrst rst 0 pwl(0 {vdd} 3u {vdd} 3.0002u 0)
Vrstb rstb 0 pwl(0 0 3u 0 3.0002u {vdd})
Vcm cm 0 pulse(0 {vdd} 300n 0.2n 0.2n 149.6n 500n)
Vcmb cmb 0 pulse({vdd} 0 300n 0.2n 0.2n 149.6n 500n)
* precharge pair, 2 ns clear of the connect pair on each side
Vcms cms 0 pulse({vdd} 0 298n 0.2n 0.2n 153.6n 500n)
Vcmsb cmsb 0 pulse(0 {vdd} 298n 0.2n 0.2n 153.6n 500n)
.ic v(x2.ctl)=0 v(x4.ctl)={vdd}
* --- C: start-up, supply and IBIAS ramped from 0 V in 1 us
Vr vddr 0 pwl(0 0 1u {vdd})
Gr vddr ibr vddr 0 {ibias/vdd}
Xbr ibr vcmir vocmr ib1r ib2r vddr 0 bias
XMdr ib2r ib2r vddr vddr sky130_fd_pr__pfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74
Vro vddro vddr 0
X3 s3n s3p o3p o3n cmr cmbr cmsr cmsbr vocmr ib1r vddro 0 ota k=4 wn=6.72 wp=16
Xn3 o3p o3n s3p s3n rstr rstbr vcmir vcmr vddr 0 i1net
Bvcmr vcmr 0 v='{vcm}*v(vddr)/{vdd}'
Brstr rstr 0 v='v(rst)*v(vddr)/{vdd}'
Brstbr rstbr 0 v='v(rstb)*v(vddr)/{vdd}'
Bcmr cmr 0 v='v(cm)*v(vddr)/{vdd}'
Bcmbr cmbr 0 v='v(cmb)*v(vddr)/{vdd}'
Bcmsr cmsr 0 v='v(cms)*v(vddr)/{vdd}'
Bcmsbr cmsbr 0 v='v(cmsb)*v(vddr)/{vdd}'
.control
save all
op
let vout_cm_v = (v(outp)+v(outn))/2
let vcmi_v = v(vcmi)
let vocm_v = v(vocm)
let idd_ua = -i(vdda)*1e6
let tail_margin_mv = 1000*(@m.xa.xmpt1.msky130_fd_pr__pfet_01v8[vds] - @m.xa.xmpt1.msky130_fd_pr__pfet_01v8[vdsat])
let gm1_ms = 1000*@m.xa.xm1.msky130_fd_pr__pfet_01v8[gm]
let cgg1_ff = 1e15*@m.xa.xm1.msky130_fd_pr__pfet_01v8[cgg]
let ib1_ratio = i(vmi1)/i(vmib)
let ib2_ratio = i(vmi2)/i(vmib)
let vin_cm_v = v(vcmx)
print vout_cm_v vcmi_v vin_cm_v vocm_v idd_ua tail_margin_mv gm1_ms cgg1_ff ib1_ratio ib2_ratio
echo "info: ctl cnom" $&v(ctl) $&v(cnom)
ac dec 20 10 1g
let gdb = db(v(outp)-v(outn))
let gph = 180/pi*cph(v(outp)-v(outn))
let gain_db = gdb[0]
let gbw_hz = -1
meas ac gbw_hz when gdb=0
if gbw_hz > 0
  let gbw_mhz = gbw_hz/1e6
  meas ac ph_ugf find gph at=gbw_hz
  let pm_open_deg = 180 + ph_ugf
  print gain_db gbw_mhz pm_open_deg
else
  echo "ERROR: gbw measure did not run"
end
* gain at the peak swing, +-0.235 V per side
alter vtgt dc = 0.47
op
let vod_hi = v(outp)-v(outn)
print vod_hi
ac dec 20 10 100
let g_hi = db(v(outp)-v(outn))
let gain_hi_db = g_hi[0]
print gain_hi_db
alter vtgt dc = -0.47
op
let vod_lo = v(outp)-v(outn)
print vod_lo
ac dec 20 10 100
let g_lo = db(v(outp)-v(outn))
let gain_lo_db = g_lo[0]
let gain_swing_db = ac2.gain_hi_db
if gain_lo_db < gain_swing_db
  let gain_swing_db = gain_lo_db
end
print gain_lo_db gain_swing_db
alter vtgt dc = 0
* --- transient: B and C, 16 periods; settled from the first period end
* after which every end is within 10 mV of VOCM
tran 1n 8u
let cm2 = (v(o2p)+v(o2n))/2 - v(vocm)
let sum2 = (v(s2p)+v(s2n))/2 - v(vcmi)
let cm4 = (v(o4p)+v(o4n))/2 - v(vocm4)
let sum4 = (v(s4p)+v(s4n))/2 - v(vcmi4)
let k = 1
let settle_lo = -1
let settle_hi = -1
while k <= 16
  let tk = k*500e-9 - 2e-9
  meas tran ek find cm2 at=tk
  meas tran sk find sum2 at=tk
  meas tran hk find cm4 at=tk
  meas tran uk find sum4 at=tk
  let ekm = 1000*ek
  let skm = 1000*sk
  let hkm = 1000*hk
  let ukm = 1000*uk
  echo "info: period" $&k "low rail: output CM - VOCM, summing CM - VCMI (mV)" $&ekm $&skm "high rail:" $&hkm $&ukm
  if abs(ek) > 0.01
    let settle_lo = -1
  else
    if settle_lo < 0
      let settle_lo = k
    end
  end
  if abs(hk) > 0.01
    let settle_hi = -1
  else
    if settle_hi < 0
      let settle_hi = k
    end
  end
  let k = k + 1
end
meas tran cm2_end find cm2 at=7.998u
meas tran cm4_end find cm4 at=7.998u
meas tran cm2_rst find cm2 at=2.998u
meas tran cm4_rst find cm4 at=2.998u
meas tran s2max max sum2 from=3u to=8u
meas tran s2min min sum2 from=3u to=8u
meas tran s4max max sum4 from=3u to=8u
meas tran s4min min sum4 from=3u to=8u
meas tran ctl2 find v(x2.ctl) at=7.998u
meas tran cnom2 find v(x2.ctlnom) at=7.998u
let cmfb_final_err_mv = 1000*cm2_end
let cmfb_final_err_hi_mv = 1000*cm4_end
let cmfb_reset_end_err_mv = 1000*cm2_rst
let cmfb_reset_end_err_hi_mv = 1000*cm4_rst
let sum_cm_max_mv = 1000*max(s2max, s4max)
let sum_cm_min_mv = 1000*min(s2min, s4min)
print cmfb_reset_end_err_mv cmfb_reset_end_err_hi_mv sum_cm_max_mv sum_cm_min_mv
let cmfb_settle_lo_periods = settle_lo
let cmfb_settle_hi_periods = settle_hi
print cmfb_settle_lo_periods cmfb_settle_hi_periods cmfb_final_err_mv cmfb_final_err_hi_mv
if settle_lo > 0 & settle_hi > 0
  let cmfb_settle_periods = max(settle_lo, settle_hi)
  print cmfb_settle_periods
else
  echo "ERROR: CMFB did not settle to 10 mV within 16 periods"
end
let cm3 = (v(o3p)+v(o3n))/2 - v(vocmr)
meas tran cm3_end find cm3 at=7.998u
meas tran i3 avg i(vro) from=7.5u to=8u
let startup_cm_err_mv = 1000*cm3_end
let startup_idd_ua = -1e6*i3
print startup_cm_err_mv startup_idd_ua
.endc
.end
