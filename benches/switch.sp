switch: Ron*C of the input, reference and int2 sampling switches (review R1)
* Each switch is on (gate at {vdd}, PMOS gate at 0); both terminals sit at V,
* one 1 mV above the other, swept 0.05..0.85 V (integrator 1's input and
* reference range) and 0.5..1.1 V for integrator 2's sampling switch (v1 at
* VOCM +- 0.3 V). Ron = 1 mV / I. C is measured on the kit's MIM units at this
* corner (an AC current into 13, 25 and 10 units at 1 MHz).
* Sizes are the cells' own: branch 1 input TG 10.4/15.6 um for 13 Cu (0.8/1.2
* um/Cu, int1_core), over 0.05..0.85 V; DAC1's REFP switch 10/20 um with its PMOS well on REFP, at 0.85 V and
* REFN switch 10/10 um at 0.05 V, for 25 Cu (dac, n = 25); int2's input
* switch 16/40 um with its PMOS well on the driven side, for 10 Cu (int2), over
* 0.56..1.04 V. The REFP switch is closed while
* tracking (dac header), so its Ron*C needs only 9 tau in about 240 ns. Each branch scales W with its Cu, so Ron*C is
* the same in every branch; the bench source's 100 ohm adds 100*C_k (printed).
Vdd vdd 0 {vdd}
Vx a 0 0.45
Vb b a 1m
Xin  a b  vdd 0 vdd 0 tgate wn=10.4 wp=15.6
Vb2 b2 a 1m
Xref b2 a vdd 0 0 tgwell wn=10 wp=20
Vb4 b4 a 1m
Xrfn a b4 vdd 0 vdd 0 tgate wn=10 wp=10
Va3 a3 a 0.45
Vb3 b3 a3 1m
Xi2 a3 b3 vdd 0 0 tgwell wn=16 wp=40
* capacitance of 13, 25 and 10 units at this corner
Vc1 c1 0 dc 0 ac 1
XC13 c1 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 m=13
Vc2 c2 0 dc 0 ac 1
XC25 c2 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 m=25
Vc3 c3 0 dc 0 ac 1
XC10 c3 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 m=10
.control
ac lin 1 1meg 1meg
let c13 = abs(i(vc1))/(2*pi*1e6)
let c25 = abs(i(vc2))/(2*pi*1e6)
let c10 = abs(i(vc3))/(2*pi*1e6)
let cu = c13/13
let cc13 = c13
let cc25 = c25
let cc10 = c10
dc vx 0.05 0.85 0.01
let ron_in = 1m/abs(i(vb))
let ron_ref = 1m/abs(i(vb2))
let ron_rfn = 1m/abs(i(vb4))
let ron_i2 = 1m/abs(i(vb3))
let t_in = ron_in*ac1.cc13*1e9
let t_ref = ron_ref*ac1.cc25*1e9
let t_rfn = ron_rfn*ac1.cc25*1e9
let t_i2 = ron_i2*ac1.cc10*1e9
let ronc_in_ns = vecmax(t_in)
let ronc_in_min_ns = vecmin(t_in)
let t_i2v = t_i2[6,54]
let ronc_i2_ns = vecmax(t_i2v)
let ronc_ref_p_ns = t_ref[80]
let ronc_ref_n_ns = t_rfn[0]
let ronc_ref_ns = ronc_ref_p_ns
if ronc_ref_n_ns > ronc_ref_ns
  let ronc_ref_ns = ronc_ref_n_ns
end
* the source's 100 ohm in series: branch 1 (13 Cu) against branch 3 (31 Cu)
let tsrc_spread_ps = 100*(31-13)*ac1.cu*1e12
let cu_ff = ac1.cu*1e15
echo "cu_ff = $&cu_ff"
echo "ronc_in_ns = $&ronc_in_ns"
echo "ronc_in_min_ns = $&ronc_in_min_ns"
echo "ronc_ref_ns = $&ronc_ref_ns"
echo "ronc_ref_p_ns = $&ronc_ref_p_ns"
echo "ronc_ref_n_ns = $&ronc_ref_n_ns"
echo "ronc_i2_ns = $&ronc_i2_ns"
echo "tsrc_spread_ps = $&tsrc_spread_ps"
let ronc_ns = ronc_in_ns
if ronc_ref_ns > ronc_ns
  let ronc_ns = ronc_ref_ns
end
if ronc_i2_ns > ronc_ns
  let ronc_ns = ronc_i2_ns
end
echo "ronc_ns = $&ronc_ns"
print v(a) t_in t_ref t_i2 > curve.txt
.endc
.end
