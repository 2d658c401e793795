noise: input-referred in-band noise of integrator 1 (stretch row), estimated from .noise
* Configuration: integrator 1's integration-phase loop of each slot, as in the
* loop bench (Cu of 5.2 um, OTA k = 4; Ci1 = 125 Cu, branch k to AC ground, slot 1 plus DAC1,
* 0.2 pF summing-node parasitic, Cs2 and 0.2 pF on the outputs), with the
* same DC paths (1 GH inductors; the CMFB's DC equivalent drives the
* cell's control node x1.ctl), cm low (Cc only). Noise input source: Vinjp, in series
* with the positive summing node, so inoise is the OTA's differential
* input-referred noise in the loop. Default sparse solver (KLU breaks .noise).
* Referral to the modulator input (band 0-41.67 kHz, fs = 2 MHz, OSR 24):
*  - OTA, in band (1 Hz-41.67 kHz, 1/f and thermal, slowly varying so the same
*    in all five slots): the error voltage e at the summing node moves the
*    charge sum(C_k) e = (89 + 25) Cu e per period against the signed tap sum
*    25 Cu: v_in = 4.56 e.  vota_lf^2 = 4.56^2 * int S_in df, worst slot.
*  - OTA, sampled wideband: each slot freezes an independent sample of the
*    closed-loop output noise; its summing-node share e_k = v_out,k * beta_k,
*    charge C_k e_k; variance sum_k C_k^2 sigma_k^2 / (25 Cu)^2, white over
*    0..fs/2, 1/OSR of it in band. sigma_k^2 = int_1Hz^1GHz S_out df /|G0|^2
*    (G0: low-frequency gain from the injection to the output).
*  - sampled kT/C: per side each branch and DAC1 sample kT/C_k, charge
*    variance kT C_k, total kT (89 + 25) Cu; two sides: v_ktc^2 =
*    2 kT (114 Cu)/(25 Cu)^2, white over 0..fs/2, 1/OSR in band.
*    (Transfer-phase switch noise is not included.)
*  inband_uvrms = sqrt(vota_lf^2 + vota_wb^2 + v_ktc^2) * 1e6.
.param nbr=38 ncs2=0
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Xb ibias vcmi vocm ib1 ib2 vdd 0 bias
X1 inp inn outp outn 0 vdd vdd 0 vocm ib1 vdd 0 ota k=4
Vinjp inp sump dc 0 ac 1
Vinjn inn sumn dc 0
XCip outn sump sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 m=125
XCin outp sumn sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 m=125
XCbp sump 0 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 m={nbr}
XCbn sumn 0 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 m={nbr}
CPp sump 0 0.2p
CPn sumn 0 0.2p
XC2p outp 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 m={10*ncs2+1e-3}
XC2n outn 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 m={10*ncs2+1e-3}
CWp outp 0 0.2p
CWn outn 0 0.2p
Eerr nerr 0 outp outn 1
Lsv nerr nflt 1e9
Csv nflt 0 1e9
Ep sdp vcmi nflt 0 -0.5
En sdn vcmi nflt 0 0.5
Lp sdp sump 1e9
Ln sdn sumn 1e9
Bcm nctl 0 v='max(0.1, min(v(vdd)-0.1, v(x1.ctlnom) + 20*((v(outp)+v(outn))/2 - v(vocm))))'
Lcm nctl x1.ctl 1e9
.nodeset v(x1.ctl)=1.0
* unit capacitor at this corner, and the temperature
Vcu cu 0 dc 0 ac 1
XCu cu 0 sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 m=100
Btk tk 0 v='temper+273.15'
.control
save all
let nbrs = vector(5)
let nbrs[0] = 38
let nbrs[1] = 16
let nbrs[2] = 31
let nbrs[3] = 16
let nbrs[4] = 13
let lf = vector(5)
let wb = vector(5)
let k = 0
let tkv = vector(2)
let cuv = vector(2)
op
let tkv[0] = v(tk)
ac lin 1 1meg 1meg
let cuv[0] = abs(i(vcu))/(2*pi*1e6)/100
while k < 5
  let nb = nbrs[k]
  alterparam nbr = $&nb
  if k >= 2
    alterparam ncs2 = 1
  else
    alterparam ncs2 = 0
  end
  reset
  op
  noise v(outp,outn) vinjp dec 20 1 41.67k
  let lf[k] = inoise_total^2
  noise v(outp,outn) vinjp dec 20 1 1g
  let wb[k] = onoise_total^2
  ac dec 10 1 10
  let g0 = abs(v(outp)-v(outn))
  let wb[k] = wb[k]/g0[0]^2
  let k = k + 1
end
let s_lf = vecmax(lf)
let vota_lf2 = 4.56^2*s_lf
* sum_k C_k^2 sigma_k^2 / 25^2, C_k in Cu
let cks = vector(5)
let cks[0] = 38
let cks[1] = 16
let cks[2] = 31
let cks[3] = 16
let cks[4] = 13
let vota_wb2 = 5*mean(cks*cks*wb)/625/24
let kb = 1.380649e-23
let cu = cuv[0]
let tkel = tkv[0]
let cu_ff = 1e15*cu
print cu_ff
let v_ktc2 = 2*kb*tkel*114*cu/(25*cu)^2/24
let ota_lf_uvrms = 1e6*sqrt(vota_lf2)
let ota_wb_uvrms = 1e6*sqrt(vota_wb2)
let ktc_uvrms = 1e6*sqrt(v_ktc2)
let inband_uvrms = 1e6*sqrt(vota_lf2 + vota_wb2 + v_ktc2)
print ota_lf_uvrms ota_wb_uvrms ktc_uvrms inband_uvrms
.endc
.end
