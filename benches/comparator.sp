comparator bench: decisions, decision time, kickback, hold
* Fourteen decisions at ph_cmp, one a period, from ideal sources through
* 100 ohm a side; the inputs change 250 ns before each rise of clk:
*   k    0    1    2     3     4    5    6     7    8     9     10   11   12   13
*   dv  +1m  -1m  +0.4  -0.4  +1m  -1m  +0.4  -1m  +0.4  -0.4  +1m  -1m  +1m  -1m
*   cm  0.8  ................................................  0.75 0.75 0.85 0.85
* Small decisions follow large opposite ones to show no memory. The signs
* alternate, so d changes at every decision and each is timed at d itself.
* The SR latch starts with d low (.ic), so the first decision flips it.

Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} 300n 100p 100p 150n 500n)

Vsp srcp 0 PWL(0n 0.8005 550n 0.8005 551n 0.7995 1050n 0.7995 1051n 1.0000 1550n 1.0000 1551n 0.6000 2050n 0.6000 2051n 0.8005 2550n 0.8005 2551n 0.7995 3050n 0.7995 3051n 1.0000 3550n 1.0000 3551n 0.7995 4050n 0.7995 4051n 1.0000 4550n 1.0000 4551n 0.6000 5050n 0.6000 5051n 0.7505 5550n 0.7505 5551n 0.7495 6050n 0.7495 6051n 0.8505 6550n 0.8505 6551n 0.8495)
Vsn srcn 0 PWL(0n 0.7995 550n 0.7995 551n 0.8005 1050n 0.8005 1051n 0.6000 1550n 0.6000 1551n 1.0000 2050n 1.0000 2051n 0.7995 2550n 0.7995 2551n 0.8005 3050n 0.8005 3051n 0.6000 3550n 0.6000 3551n 0.8005 4050n 0.8005 4051n 0.6000 4550n 0.6000 4551n 1.0000 5050n 1.0000 5051n 0.7495 5550n 0.7495 5551n 0.7505 6050n 0.7505 6051n 0.8495 6550n 0.8495 6551n 0.8505)
Rsp srcp inp 100
Rsn srcn inn 100

Xdut inp inn clk d db vdd vss comparator
Cd  d  0 50f
Cdb db 0 50f

* charge meters: each side's resistor current (srcp -> inp, into the
* comparator) integrated on 1 pF, so 1 mV = 1 fC
Gqp 0 qp srcp inp 0.01
Cqp qp 0 1p
Rqp qp 0 1e15
Gqn 0 qn srcn inn 0.01
Cqn qn 0 1p
Rqn qn 0 1e15

* Tolerance: at the default reltol (1e-3, about 0.8 mV on these nodes) the
* integration error of a symmetric latch acts as a history-dependent offset
* of the order of 1 mV, and +-1 mV decisions came out wrong in the
* simulation alone; 1e-5 resolves them (0.1 mV was checked too).
.option reltol=1e-5

.ic v(xdut.q)=0 v(xdut.qb)=1.6

.control
save i(vdd) v(vdd) v(clk) v(d) v(db) v(xdut.outp) v(xdut.outn) v(qp) v(qn)
tran 10p 7.3u 0 0.5n
linearize i(vdd) v(vdd) v(clk) v(d) v(db) v(xdut.outp) v(xdut.outn) v(qp) v(qn)
let dt = time[1] - time[0]
let vv = vecmax(v(vdd))
let vth = vv / 2
* expected decision a period: 1 = d high (inp > inn), 0 = d low
compose expd values 1 0 1 0 1 0 1 0 1 0 1 0 1 0
let nk = length(expd)
let errs = 0
let tdmax = 0
let tsamax = 0
let kmax = 0
let kdmax = 0
let holdok = 1
let ndec = 0
let idlemax = 0
let k = 0
while k < nk
  let tk = 300e-9 + k * 500e-9
  let i0 = floor(tk / dt + 0.5)
  let i1 = floor((tk + 150e-9) / dt + 0.5)
  let ir = floor((tk + 140e-9) / dt + 0.5)
  let ih0 = floor((tk + 15e-9) / dt + 0.5)
  let ih1 = floor((tk + 499.5e-9) / dt + 0.5)
  let ik1 = floor((tk + 200e-9) / dt + 0.5)
  let e = expd[k]
  let wd = v(d)[i0,i1]
  let wdb = v(db)[i0,i1]
  let hd = v(d)[ih0,ih1]
  let hdb = v(db)[ih0,ih1]
  let nw = length(wd)
  if e > 0.5
    let dgot = v(d)[ir] gt vth
    let nd = mean(wd lt vth) * nw
    let ndb = mean(wdb gt vth) * nw
    let nsa = mean(v(xdut.outn)[i0,i1] gt vth) * nw
    let hbad = (vecmin(hd) lt 0.9 * vv) + (vecmax(hdb) gt 0.1 * vv)
  else
    let dgot = v(d)[ir] lt vth
    let nd = mean(wd gt vth) * nw
    let ndb = mean(wdb lt vth) * nw
    let nsa = mean(v(xdut.outp)[i0,i1] gt vth) * nw
    let hbad = (vecmax(hd) gt 0.1 * vv) + (vecmin(hdb) lt 0.9 * vv)
  end
  if dgot < 0.5
    let errs = errs + 1
  end
  if hbad > 0
    let holdok = 0
  end
  * clk crosses vdd/2 50 ps after tk (100 ps edge)
  let td = (nd * dt) - 50e-12
  if ndb > nd
    let td = (ndb * dt) - 50e-12
  end
  if td > tdmax
    let tdmax = td
  end
  let tsa = (nsa * dt) - 50e-12
  if tsa > tsamax
    let tsamax = tsa
  end
  let dqp = v(qp)[i0,ik1] - v(qp)[i0]
  let dqn = v(qn)[i0,ik1] - v(qn)[i0]
  let dqd = dqp - dqn
  let kp = vecmax(abs(dqp))
  let kn = vecmax(abs(dqn))
  let kd = vecmax(abs(dqd))
  if kp > kmax
    let kmax = kp
  end
  if kn > kmax
    let kmax = kn
  end
  if kd > kdmax
    let kdmax = kd
  end
  let ii0 = floor((tk + 200e-9) / dt + 0.5)
  let ii1 = floor((tk + 490e-9) / dt + 0.5)
  let idl = 0 - mean(i(vdd)[ii0,ii1])
  if idl > idlemax
    let idlemax = idl
  end
  let ndec = ndec + 1
  let k = k + 1
end
let ip0 = floor(300e-9 / dt + 0.5)
let ip1 = length(time) - 1
let power_uw = 0 - mean(i(vdd)[ip0,ip1]) * vv * 1e6
let idle_na = idlemax * 1e9
* a transient that stopped short would leave the windows above clamped to
* its last point: count every decision as wrong then
let tend = time[length(time) - 1]
if tend < 7.29e-6
  echo "transient ended at $&tend s, before 7.3 us: all decisions counted wrong"
  let errs = nk
  let holdok = 0
end
let tdec_ns = tdmax * 1e9
let tsa_ns = tsamax * 1e9
let kick_fc = kmax * 1e3
let kickd_fc = kdmax * 1e3
echo "decisions = $&ndec"
echo "errors = $&errs"
echo "tdec_ns = $&tdec_ns"
echo "tsa_ns = $&tsa_ns"
echo "kick_fc = $&kick_fc"
echo "kickd_fc = $&kickd_fc"
echo "idle_na = $&idle_na"
echo "power_uw = $&power_uw"
echo "hold_ok = $&holdok"
.endc
.end
