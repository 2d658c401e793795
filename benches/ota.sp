ota: open-loop gain, GBW, operating point, CMFB settling and start-up of the integrator OTA
* Circuit A holds its differential output by a servo through a 1 GH inductor
* and its output CM by the CMFB's DC equivalent on ctl (review R9), so both
* loops are closed at DC and open for AC. gain_swing_db is read at +-0.235 V
* a side (review R13).
* The input pair sits at VCMI plus sum_cm_share of the input's common-mode
* offset: the settle bench at ss_cold moved the summing nodes by 0.29 mV for
* inputs 0.15 V either side of VCM (review C6).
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
Xa inp inn outp outn ctl cnom ib1 vdda 0 ota_amp k=4
Xc outp outn ctl cnom 0 vdd vdd 0 vocm vdd 0 ota_cmfb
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
* --- B: the whole cell in unity feedback, ph_cm running, ctl from the low rail
X2 i2p i2n o2p o2n cm cmb cms cmsb vocm ib2 vdd 0 ota k=4
C2p o2p 0 3.2p
C2n o2n 0 3.2p
E2p i2p vcmi o2p o2n -0.5
E2n i2n vcmi o2p o2n 0.5
Vcm cm 0 pulse(0 {vdd} 300n 0.2n 0.2n 149.6n 500n)
Vcmb cmb 0 pulse({vdd} 0 300n 0.2n 0.2n 149.6n 500n)
* precharge pair, 2 ns clear of the connect pair on each side (C8)
Vcms cms 0 pulse({vdd} 0 298n 0.2n 0.2n 153.6n 500n)
Vcmsb cmsb 0 pulse(0 {vdd} 298n 0.2n 0.2n 153.6n 500n)
.ic v(x2.ctl)=0
* --- C: start-up, supply and IBIAS ramped from 0 V in 1 us
Vr vddr 0 pwl(0 0 1u {vdd})
Gr vddr ibr vddr 0 {ibias/vdd}
Xbr ibr vcmir vocmr ib1r ib2r vddr 0 bias
XMdr ib2r ib2r vddr vddr sky130_fd_pr__pfet_01v8 w=20 l=1 ad=2.9 as=4.35 pd=21.16 ps=31.74
Vro vddro vddr 0
X3 i3p i3n o3p o3n cmr cmbr cmsr cmsbr vocmr ib1r vddro 0 ota k=4
C3p o3p 0 3.2p
C3n o3n 0 3.2p
E3p i3p vcmir o3p o3n -0.5
E3n i3n vcmir o3p o3n 0.5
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
* --- transient: B and C
tran 1n 4u
let cm2 = (v(o2p)+v(o2n))/2 - v(vocm)
let k = 1
let cmfb_settle_periods = -1
let nok = 0
while k <= 8
  let tk = k*500e-9 - 2e-9
  meas tran ek find cm2 at=tk
  if abs(ek) > 0.01
    let cmfb_settle_periods = -1
    let nok = 0
  else
    if nok = 0
      let cmfb_settle_periods = k
      let nok = 1
    end
  end
  let k = k + 1
end
meas tran cm2_end find cm2 at=3.998u
meas tran ctl2 find v(x2.ctl) at=3.998u
meas tran cnom2 find v(x2.ctlnom) at=3.998u
meas tran o2d find v(o2p) at=3.998u
let cmfb_final_err_mv = 1000*cm2_end
if cmfb_settle_periods > 0
  print cmfb_settle_periods cmfb_final_err_mv
else
  echo "ERROR: CMFB did not settle to 10 mV within 8 periods"
  print cmfb_final_err_mv
end
let cm3 = (v(o3p)+v(o3n))/2 - v(vocmr)
meas tran cm3_end find cm3 at=3.998u
meas tran i3 avg i(vro) from=3.5u to=4u
let startup_cm_err_mv = 1000*cm3_end
let startup_idd_ua = -1e6*i3
print startup_cm_err_mv startup_idd_ua
.endc
.end
