* clkgen_cosim: clock generator through d_cosim
.subckt clkgen_cosim clk rst_n ph_t1 ph_t2 ph_t3 ph_t4 ph_t5 ph_i2 ph_cmp ph_cm ph_fs ph_rst ph_d1 vdd vss

* The deck supplies the d_cosim .model line (clkgen_vl), with the shared
* object of `make cosim` and a delay of 0.2 ns, the flops' clock to output.
* d_cosim lists each vector from its most significant bit down, so din is
* [rst_n clk] and dout is ph[10:0], ph_d1 first and ph_t1 last.

* inputs at vdd/2, 10 ps
Ain  [%vd(rst_n vss) %vd(clk vss)] [d_rst_n d_clk] clkgen_in
.model clkgen_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* logic
Adut [d_rst_n d_clk]
+    [d_d1 d_rst d_fs d_cm d_cmp d_i2 d_t5 d_t4 d_t3 d_t2 d_t1] clkgen_vl

* outputs, 0.3 ns ramps
* The bridges are ideal sources to ground, so vss must be the deck's ground.
Aout [d_t1 d_t2 d_t3 d_t4 d_t5 d_i2 d_cmp d_cm d_fs d_rst d_d1]
+    [ph_t1 ph_t2 ph_t3 ph_t4 ph_t5 ph_i2 ph_cmp ph_cm ph_fs ph_rst ph_d1] clkgen_out
.model clkgen_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+    input_load=1e-15 t_rise=0.3n t_fall=0.3n
.ends clkgen_cosim
