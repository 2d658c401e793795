noise: input-referred in-band noise of integrator 1 (stretch row), estimated from .noise
* The loop of each slot is the loop bench's, with cm low. The default sparse
* solver is used, since KLU breaks .noise.
* Referral to the input: the OTA's in-band noise e at the summing node moves
* (89 + 25) Cu e a period against the signed tap sum of 25 Cu, so it counts
* 4.56 times. Each slot freezes a sample of the closed-loop output noise, and
* each branch and DAC1 sample kT/C; both are white to fs/2, with 1/OSR of
* them in band. Transfer-phase switch noise is left out.
.param nbr=38 ncs2=0
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Xb ibias vcmi vocm ib1 ib2 vdd 0 bias
X1 inp inn outp outn 0 vdd vdd 0 vocm ib1 vdd 0 ota k=4 wn=6.72 wp=16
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
