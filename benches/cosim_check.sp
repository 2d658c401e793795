cosim_check: clkgen through d_cosim (Verilator), 8 periods after reset
* The synchroniser releases at the CLK edge of 175 ns and the first period
* starts at 225 ns. ph_rst falls with the rise of ph_t1 at 3225 ns, the
* start of the seventh period, and the eighth period starts at 3725 ns.
* Every time is the 50 % crossing of {vdd}.

.include $ROOT/cells/clkgen_cosim.spice
.model clkgen_vl d_cosim simulation="$ROOT/build/cosim/clkgen_cosim.so"
+    delay=0.2n queue_size=128

* sources
* rst_n starts low, so Verilator sees no falling edge of it: every output
* stays 0 until the first CLK edge (25 ns) applies the reset state.
Vdd  vdd   0 {vdd}
Vclk clk   0 PULSE(0 {vdd} 25n 1n 1n 24n 50n)
Vrst rst_n 0 PWL(0 0 100n 0 100.3n {vdd})
Xcg clk rst_n ph_t1 ph_t2 ph_t3 ph_t4 ph_t5 ph_i2 ph_cmp ph_cm ph_fs ph_rst ph_d1 vdd 0
+   clkgen_cosim

.tran 0.1n 4300n

* edges of the eighth period
* Each window opens 25 ns before the edge it looks for.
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
.meas tran d1r_s  when v(ph_d1)={vdd/2} rise=1 td=3700n
.meas tran d1f_s  when v(ph_d1)={vdd/2} fall=1 td=3700n

* reset edges
.meas tran rstf_s when v(ph_rst)={vdd/2} fall=1
.meas tran t1p7_s when v(ph_t1)={vdd/2} rise=1 td=3200n
.meas tran t1f_s  when v(ph_t1)={vdd/2} rise=1
.meas tran rstr_s when v(ph_rst)={vdd/2} rise=1

* figures, ns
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
.meas tran d1_rise_ns  param='1e9*(d1r_s-tr1_s)'
.meas tran d1_fall_ns  param='1e9*(d1f_s-tr1_s)'
.meas tran rst_fall_ns param='rstf_s*1e9'
.meas tran rst_fall_from_t1_ns param='1e9*(rstf_s-t1p7_s)'
.meas tran t1_first_ns param='t1f_s*1e9'
.meas tran rst_rise_ns param='rstr_s*1e9'

* worst distance of an edge from the table
.meas tran phase_error_ns param='max(max(max(max(max(abs(spacing_min_ns-100), abs(spacing_max_ns-100)), max(abs(width_min_ns-100), abs(width_max_ns-100))), max(max(abs(i2_rise_ns), abs(i2_fall_ns-200)), max(abs(cmp_rise_ns-250), abs(cmp_fall_ns-400)))), max(max(abs(cm_rise_ns-300), abs(cm_fall_ns-450)), max(abs(fs_fall_ns-200), abs(fs_rise_ns-450)))), max(max(abs(d1_rise_ns), abs(d1_fall_ns-100)), abs(rst_fall_from_t1_ns)))'
.end
