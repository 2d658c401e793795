loop: phase margin of the integration-phase loops (integrator 1 per slot, integrator 2, CMFB)
* Breaks: differential injection between summing node and OTA gate (a voltage
* injection alone, which reads T high: the margins are upper bounds); the CMFB
* at its gates, driven from ground.
* DC: servo sources through 1 GH inductors; AC sees only capacitors and gates.
* Loads: each slot in transfer; the branch's left plates, shorted p to n,
* float in common mode. Parasitics from the drawn core's extraction at tt.
.param nbr=38 cl=703f csum=296f ncs2=1 cmon=0 cmbrk=0
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Xb ibias vcmi vocm ib1 ib2 vdd 0 bias
Vcm cm 0 {cmon*vdd}
Vcmb cmb 0 {vdd-cmon*vdd}
Vcms cms 0 {vdd-cmon*vdd}
Vcmsb cmsb 0 {cmon*vdd}
* ---------------- integrator 1
Xa inp inn outp outn ctla cnom ib1 vdd 0 ota_amp k=4
Xc outp outn ctlc cnom cm cmb cms cmsb vocm vdd 0 ota_cmfb wn=6.72 wp=16
* CMFB break: ctla is driven from ground at ctlc's DC (cmbrk=1), or follows
* ctlc (cmbrk=0); ctlc carries the driven gates' replica (Cgrep)
Vctl ctla ctlx dc 0 ac 0
Bctl ctlx 0 v='cmbrk*v(cflt) + (1-cmbrk)*v(ctlc)'
Lcf ctlc cflt 1e9
Ccf cflt 0 1e9
Vinjp inp sump dc 0 ac 0.5
Vinjn inn sumn dc 0 ac 0.5 180
* Ci1, 125 Cu a side
XCip outn sump sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 m=125
XCin outp sumn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 m=125
* the slot's branch (slot 1: branch 1 and DAC1), p and n to the shorted left plates
XCbp sump lft sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 m={nbr}
XCbn sumn lft sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 m={nbr}
* left plates' own: plates, wiring, input and shorting switches (both sides)
CLft lft 0 {cl}
Vlft lftdc 0 {vcm}
Llft lftdc lft 1e9
* summing node: right plates, wiring and every switch on it
CPp sump 0 {csum}
CPn sumn 0 {csum}
* integrator 2's input on v1: Cs2 tracks v1 in slots 3 to 5 (ncs2=1);
* in slots 1 and 2 it transfers, its left plates shorted and off v1
.include $ROOT/cells/int2.spice
Xi2in outp outn i2t i2tb i2s i2sb i2s vcmi vcmi vcmi vdd 0 int2_input
Vi2t i2t 0 {vdd-ncs2*vdd}
Vi2tb i2tb 0 {ncs2*vdd}
Vi2s i2s 0 {ncs2*vdd}
Vi2sb i2sb 0 {vdd-ncs2*vdd}
* output wiring (extraction)
CWp outp 0 0.43p
CWn outn 0 0.43p
* the CMFB's controlled gates, 8 of them (cg_ctl_ff)
Cgrep ctlc 0 180f
* DC servos
Eerr nerr 0 outp outn 1
Lsv nerr nflt 1e9
Csv nflt 0 1e9
Ep sdp vcmi nflt 0 -0.5
En sdn vcmi nflt 0 0.5
Lp sdp sump 1e9
Ln sdn sumn 1e9
Bcm nctl 0 v='max(0.1, min(v(vdd)-0.1, v(cnom) + 20*((v(outp)+v(outn))/2 - v(vocm))))'
Lcm nctl ctlc 1e9
.nodeset v(ctla)=1.0 v(ctlc)=1.0
* ---------------- integrator 2 (whole ota cell)
X2 i2p i2n o2p o2n 0 vdd vdd 0 vocm ib2 vdd 0 ota
Vi2p i2p s2p dc 0 ac 0.5
Vi2n i2n s2n dc 0 ac 0.5 180
XCi2p o2n s2p sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 m=16
XCi2n o2p s2n sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 m=16
XCs2p s2p 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 m=14
XCs2n s2n 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 m=14
CP2p s2p 0 50f
CP2n s2n 0 50f
CK2p o2p 0 60f
CK2n o2n 0 60f
Eerr2 nerr2 0 o2p o2n 1
Lsv2 nerr2 nflt2 1e9
Csv2 nflt2 0 1e9
E2p sd2p vcmi nflt2 0 -0.5
E2n sd2n vcmi nflt2 0 0.5
L2p sd2p s2p 1e9
L2n sd2n s2n 1e9
Bcm2 nctl2 0 v='max(0.1, min(v(vdd)-0.1, v(x2.ctlnom) + 20*((v(o2p)+v(o2n))/2 - v(vocm))))'
Lcm2 nctl2 x2.ctl 1e9
.nodeset v(x2.ctl)=1.0
* ---------------- VCMI buffer
* A second copy of the bias cell's buffer, its feedback gate broken by the
* injection; its input sits at the bias cell's replica voltage, an AC ground
* there behind the replica's decoupling.
Bvb vbin 0 v='v(xb.vcmr)'
Xvb vbin vbfb vbo ibias vdd 0 vcmi_buffer
Vvbinj vbfb vbo dc 0 ac 0
* the bias cell's decoupling capacitor, as on VCMI
XCvb vbo 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* switched load: at most 76 Cu a side of tracking plates, 152 Cu through
* their early switches and the source, lumped as 100 ohm; off while vbload=0
.param vbload=0
XCvl vbl 0 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 m=152
Rvl vbo vbl {100/max(vbload, 1e-9)}
.control
save all
let pmv = vector(5)
let ugv = vector(5)
let nbrs = vector(5)
let ugc = vector(6)
let pmb = vector(2)
let ugb = vector(2)
let m = 0
let j = 0
let nbrs[0] = 38
let nbrs[1] = 16
let nbrs[2] = 31
let nbrs[3] = 16
let nbrs[4] = 13
* per slot: left-plate node and summing node (extraction, tt; within 2 % at
* the corners); CMFB states: slot and refresh
compose cls values 703e-15 207e-15 373e-15 210e-15 195e-15
compose csums values 296e-15 226e-15 251e-15 226e-15 224e-15
compose cslot values 0 1 2 3 4 4
compose ccm values 0 0 0 1 1 0
let pmc = vector(6)
let pmlow = vector(4)
let pmhigh = vector(2)
set plots_ok = 0
let k = 0
while k < 5
  let nb = nbrs[k]
  let clk = cls[k]
  let csk = csums[k]
  alterparam nbr = $&nb
  alterparam cl = $&clk
  alterparam csum = $&csk
  if k >= 2
    alterparam ncs2 = 1
  else
    alterparam ncs2 = 0
  end
  if k >= 3
    alterparam cmon = 1
  else
    alterparam cmon = 0
  end
  reset
  op
  ac dec 40 1k 2g
  let t1 = -(v(sump)-v(sumn))/(v(inp)-v(inn))
  let tdb = db(t1)
  let tph = 180/pi*cph(t1)
  let fu = -1
  meas ac fu when tdb=0 fall=1
  if fu > 0
    meas ac phu find tph at=fu
    let pmv[k] = 180 + phu
    let ugv[k] = fu/1e6
  else
    echo "ERROR: slot loop gain never crossed 0 dB"
    let pmv[k] = -999
  end
  let k = k + 1
end
let pm_slot1_deg = pmv[0]
let pm_slot2_deg = pmv[1]
let pm_slot3_deg = pmv[2]
let pm_slot4_deg = pmv[3]
let pm_slot5_deg = pmv[4]
let pm_deg = vecmin(pmv)
let ugf_mhz = vecmax(ugv)
let ugf_slot1_mhz = ugv[0]
if pm_deg > -900
  print pm_slot1_deg pm_slot2_deg pm_slot3_deg pm_slot4_deg pm_slot5_deg pm_deg ugf_mhz ugf_slot1_mhz
else
  echo "ERROR: a slot's margin was not measured"
end
* integrator 2 from the last run (its circuit does not change)
let t2 = -(v(s2p)-v(s2n))/(v(i2p)-v(i2n))
let t2db = db(t2)
let t2ph = 180/pi*cph(t2)
let fu2 = -1
meas ac fu2 when t2db=0 fall=1
if fu2 > 0
  meas ac ph2 find t2ph at=fu2
  let pm_int2_deg = 180 + ph2
  let ugf_int2_mhz = fu2/1e6
  print pm_int2_deg ugf_int2_mhz
else
  echo "ERROR: int2 loop gain never crossed 0 dB"
end
* CMFB loop: AC on ctl, no differential injection, each slot's load and
* refresh state: refresh connected in slots 4 and 5 (s6 to s8), not in
* slots 1 to 3 nor in slot 5's last 50 ns
while j < 6
  let ks = cslot[j]
  let nb = nbrs[ks]
  let clk = cls[ks]
  let csk = csums[ks]
  let c2 = 0
  if ks >= 2
    let c2 = 1
  end
  let cmj = ccm[j]
  alterparam nbr = $&nb
  alterparam cl = $&clk
  alterparam csum = $&csk
  alterparam ncs2 = $&c2
  alterparam cmon = $&cmj
  alterparam cmbrk = 1
  reset
  alter vinjp ac = 0
  alter vinjn ac = 0
  alter vctl ac = 1
  op
  if j = 0
    let cg_ctl_ff = 1e15*8*@m.xa.xmp11a1.msky130_fd_pr__pfet_01v8[cgg]
    print cg_ctl_ff
  end
  ac dec 40 1k 2g
  let tc = -v(ctlc)/v(ctla)
  let tcdb = db(tc)
  let tcph = 180/pi*cph(tc)
  let fuc = -1
  meas ac fuc when tcdb=0 fall=1
  if fuc > 0
    meas ac phc find tcph at=fuc
    let pmc[j] = 180 + phc
    let ugc[j] = fuc/1e6
  else
    echo "ERROR: CMFB loop gain never crossed 0 dB"
    let pmc[j] = -999
  end
  let j = j + 1
end
let pm_cmfb_deg = vecmin(pmc)
let pm_cmfb_s1_deg = pmc[0]
let pm_cmfb_s2_deg = pmc[1]
let pm_cmfb_s3_deg = pmc[2]
let pm_cmfb_s4_deg = pmc[3]
let pm_cmfb_s5_deg = pmc[4]
let pm_cmfb_s5off_deg = pmc[5]
let pmlow[0] = pmc[0]
let pmlow[1] = pmc[1]
let pmlow[2] = pmc[2]
let pmlow[3] = pmc[5]
let pmhigh[0] = pmc[3]
let pmhigh[1] = pmc[4]
let pm_cmfb_cmlow_deg = vecmin(pmlow)
let pm_cmfb_cmhigh_deg = vecmin(pmhigh)
let ugf_cmfb_mhz = vecmax(ugc)
if pm_cmfb_deg > -900
  print pm_cmfb_deg pm_cmfb_cmlow_deg pm_cmfb_cmhigh_deg ugf_cmfb_mhz
  print pm_cmfb_s1_deg pm_cmfb_s2_deg pm_cmfb_s3_deg pm_cmfb_s4_deg pm_cmfb_s5_deg pm_cmfb_s5off_deg
end

* VCMI buffer: decoupling alone, then with the switched plates
while m < 2
  alterparam vbload = $&m
  alterparam cmbrk = 0
  reset
  alter vinjp ac = 0
  alter vinjn ac = 0
  alter vctl ac = 0
  alter vi2p ac = 0
  alter vi2n ac = 0
  alter vvbinj ac = 1
  op
  ac dec 40 1k 2g
  let tb = -v(vbo)/v(vbfb)
  let tbdb = db(tb)
  let tbph = 180/pi*cph(tb)
  let fub = -1
  meas ac fub when tbdb=0 fall=1
  if fub > 0
    meas ac phb find tbph at=fub
    let pmb[m] = 180 + phb
    let ugb[m] = fub/1e6
  else
    echo "ERROR: VCMI buffer loop gain never crossed 0 dB"
    let pmb[m] = -999
  end
  let m = m + 1
end
let pm_vcmi_deg = vecmin(const.pmb)
let pm_vcmi_bare_deg = const.pmb[0]
let pm_vcmi_loaded_deg = const.pmb[1]
let ugf_vcmi_mhz = vecmax(const.ugb)
if pm_vcmi_deg > -900
  print pm_vcmi_deg pm_vcmi_bare_deg pm_vcmi_loaded_deg ugf_vcmi_mhz
end
.endc
.end
