gate load: one nonov first gate on a clock generator output

* phase edge of 150 ps, as a flop's output into about 20 fF
Vdd vdd 0 {vdd}
Vin in  0 PWL(0 0 5n 0 5.15n {vdd} 15n {vdd} 15.15n 0)
Xdrv in t tb s sb se vdd 0 nonov k=2

.tran 1p 25n

* charge drawn on each edge, Miller charge of the first gate included
.meas tran q_rise integ i(Vin) from=4.9n to=12n
.meas tran q_fall integ i(Vin) from=14.9n to=22n
.meas tran c_rise_ff param='-q_rise/vdd*1e15'
.meas tran c_fall_ff param='q_fall/vdd*1e15'
.end
