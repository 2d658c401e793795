cosim_check: clkgen through d_cosim (Verilator), 8 periods after reset
* The clock generator's phases seen from SPICE: cells/clkgen_cosim.spice
* around build/cosim/clkgen_cosim.so (make cosim). 20 MHz master clock
* (10 ps edges: 50 % of its rise at 25.005 ns + k*50 ns), rst_n low for the first
* 100 ns. The synchroniser releases at the CLK edge of 175 ns, the first
* period starts (s0) at the edge of 225 ns, ph_rst falls at the s0 edge of
* the fifth period (expected 2225 ns + output path), and the eighth period
* starts at 3725 ns. Every time is the 50 % crossing of {vdd}.
* Figures (ns): t_t1_ns..t_t5_ns, the rises of ph_t1..ph_t5 in the eighth
* period; spacing_min_ns / spacing_max_ns, ph_tk to ph_tk+1 (expected 100);
* width_min_ns / width_max_ns, the high time of ph_t1..ph_t5 (expected 100);
* each other phase's edges from the rise of ph_t1 in that period (expected:
* ph_i2 0/200, ph_cmp 250/400, ph_cm 300/450, ph_fs falls 200 and rises 450);
* rst_fall_ns; t1_first_ns, the first rise of ph_t1 (the phases run while
* ph_rst is high); rst_rise_ns, the rise of ph_rst: rst_n is low from time 0,
* so Verilator sees no falling edge of it and every output stays 0 until the
* first CLK edge (25 ns) applies the reset state.

.include $ROOT/cells/clkgen_cosim.spice
* The d_cosim model: the shared object's path from the project root.
.model clkgen_vl d_cosim simulation="$ROOT/build/cosim/clkgen_cosim.so"
+    delay=0.2n queue_size=128

Vdd  vdd   0 {vdd}
Vclk clk   0 PULSE(0 {vdd} 25n 10p 10p 24.99n 50n)
Vrst rst_n 0 PWL(0 0 100n 0 100.3n {vdd})
Xcg clk rst_n ph_t1 ph_t2 ph_t3 ph_t4 ph_t5 ph_i2 ph_cmp ph_cm ph_fs ph_rst vdd 0
+   clkgen_cosim

.tran 0.1n 4300n

* eighth period: 3725 ns .. 4225 ns; each window opens 25 ns before the edge
* it looks for (a fall: 25 ns before the slot in which it is due)
.meas tran tr1_s  when v(ph_t1)={vdd/2} rise=1 td=3700n
.meas tran tr2_s  when v(ph_t2)={vdd/2} rise=1 td=3700n
.meas tran tr3_s  when v(ph_t3)={vdd/2} rise=1 td=3700n
.meas tran tr4_s  when v(ph_t4)={vdd/2} rise=1 td=3700n
.meas tran tr5_s  when v(ph_t5)={vdd/2} rise=1 td=3700n
.meas tran tf1_s  when v(ph_t1)={vdd/2} fall=1 td=3700n
.meas tran tf2_s  when v(ph_t2)={vdd/2} fall=1 td=3800n
.meas tran tf3_s  when v(ph_t3)={vdd/2} fall=1 td=3900n
.meas tran tf4_s  when v(ph_t4)={vdd/2} fall=1 td=4000n
.meas tran tf5_s  when v(ph_t5)={vdd/2} fall=1 td=4100n
.meas tran i2r_s  when v(ph_i2)={vdd/2} rise=1 td=3700n
.meas tran i2f_s  when v(ph_i2)={vdd/2} fall=1 td=3700n
.meas tran cmpr_s when v(ph_cmp)={vdd/2} rise=1 td=3700n
.meas tran cmpf_s when v(ph_cmp)={vdd/2} fall=1 td=3700n
.meas tran cmr_s  when v(ph_cm)={vdd/2} rise=1 td=3700n
.meas tran cmf_s  when v(ph_cm)={vdd/2} fall=1 td=3700n
.meas tran fsf_s  when v(ph_fs)={vdd/2} fall=1 td=3700n
.meas tran fsr_s  when v(ph_fs)={vdd/2} rise=1 td=3700n
.meas tran rstf_s when v(ph_rst)={vdd/2} fall=1
.meas tran t1f_s  when v(ph_t1)={vdd/2} rise=1
.meas tran rstr_s when v(ph_rst)={vdd/2} rise=1

.meas tran t_t1_ns param='tr1_s*1e9'
.meas tran t_t2_ns param='tr2_s*1e9'
.meas tran t_t3_ns param='tr3_s*1e9'
.meas tran t_t4_ns param='tr4_s*1e9'
.meas tran t_t5_ns param='tr5_s*1e9'
.meas tran spacing_min_ns param='1e9*min(min(tr2_s-tr1_s, tr3_s-tr2_s), min(tr4_s-tr3_s, tr5_s-tr4_s))'
.meas tran spacing_max_ns param='1e9*max(max(tr2_s-tr1_s, tr3_s-tr2_s), max(tr4_s-tr3_s, tr5_s-tr4_s))'
.meas tran width_min_ns param='1e9*min(min(min(tf1_s-tr1_s, tf2_s-tr2_s), min(tf3_s-tr3_s, tf4_s-tr4_s)), tf5_s-tr5_s)'
.meas tran width_max_ns param='1e9*max(max(max(tf1_s-tr1_s, tf2_s-tr2_s), max(tf3_s-tr3_s, tf4_s-tr4_s)), tf5_s-tr5_s)'
.meas tran i2_rise_ns  param='1e9*(i2r_s-tr1_s)'
.meas tran i2_fall_ns  param='1e9*(i2f_s-tr1_s)'
.meas tran cmp_rise_ns param='1e9*(cmpr_s-tr1_s)'
.meas tran cmp_fall_ns param='1e9*(cmpf_s-tr1_s)'
.meas tran cm_rise_ns  param='1e9*(cmr_s-tr1_s)'
.meas tran cm_fall_ns  param='1e9*(cmf_s-tr1_s)'
.meas tran fs_fall_ns  param='1e9*(fsf_s-tr1_s)'
.meas tran fs_rise_ns  param='1e9*(fsr_s-tr1_s)'
.meas tran rst_fall_ns param='rstf_s*1e9'
.meas tran t1_first_ns param='t1f_s*1e9'
.meas tran rst_rise_ns param='rstr_s*1e9'
* worst distance of any edge from the timing table, ns
.meas tran phase_error_ns param='max(max(max(max(abs(spacing_min_ns-100), abs(spacing_max_ns-100)), max(abs(width_min_ns-100), abs(width_max_ns-100))), max(max(abs(i2_rise_ns), abs(i2_fall_ns-200)), max(abs(cmp_rise_ns-250), abs(cmp_fall_ns-400)))), max(max(abs(cm_rise_ns-300), abs(cm_fall_ns-450)), max(abs(fs_fall_ns-200), abs(fs_rise_ns-450))))'
.end
