cmp_offset: the comparator's input offset, from a rising staircase
* The differential input steps from -15 mV to +15 mV by 0.5 mV, one step a
* period, 250 ns before each rise of clk, about a 0.8 V common mode through
* 100 ohm per side. offset_mv is the input of the first decision with d high,
* less half a step; the run fails if d is high at the first step or never.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} 300n 100p 100p 150n 500n)

* staircase: step k holds from 50 + 500k ns
Bstep vd 0 v='-15m + 0.5m*floor((time + 450n)/500n)'
Bsp srcp 0 v='0.8 + v(vd)/2'
Bsn srcn 0 v='0.8 - v(vd)/2'
Rsp srcp inp 100
Rsn srcn inn 100

Xdut inp inn clk d db vdd vss comparator
Cd  d  0 50f
Cdb db 0 50f

.option reltol=1e-5
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.control
save v(d) v(vd)
tran 1n 30.6u 0 1n
let k = 0
let first = -1
while k < 61
  let tr = 300e-9 + k*500e-9 + 140e-9
  meas tran dk find v(d) at=$&tr
  meas tran vk find v(vd) at=$&tr
  if first < 0
    if dk > 0.9
      let first = k
      let offset_mv = 1000*vk - 0.25
    end
  end
  let k = k + 1
end
if first > 0
  print offset_mv
else
  echo "ERROR: no trip point inside the staircase"
end
.endc
.end
