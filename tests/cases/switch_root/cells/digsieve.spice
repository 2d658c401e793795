* digsieve: test case
.subckt digsieve a b
Xd1 d db td tdb sd sdb sed sum1p sum1n refp refn vcmi vdd vss dac n=25 cu=5.2
.ends digsieve
