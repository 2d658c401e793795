* clkgen_cosim: the clock generator (rtl/clkgen.sv) in ngspice, through the
* XSPICE d_cosim model and a Verilator shared object built by `make cosim`
* (build/cosim/clkgen_cosim.so).
* Ports: clk rst_n (analog inputs, logic 1 above vdd/2), ten analog phase
* outputs (0 or {vdd}), vdd vss (the bridges draw nothing from them; d_cosim
* has no power).
*
* The .model line of the d_cosim instance is NOT in this file: the top deck
* supplies it, with the shared object's path from the project root, e.g.
*   .model clkgen_vl d_cosim simulation="$ROOT/build/cosim/clkgen_cosim.so"
*   + delay=0.2n queue_size=128
* ngspice finds a model that a subcircuit uses but does not define at the
* top level of the deck.
*
* Timing of every edge is explicit (XSPICE defaults are 1 ns):
*  - adc_bridge: threshold at vdd/2 (in_low = in_high), 10 ps delays, so CLK's
*    50 % crossing is the flops' clock edge;
*  - d_cosim: delay=0.2n in the top deck's model line (clock to output of
*    the Verilog flops, all ten outputs alike);
*  - dac_bridge: 0 / {vdd} levels, 0.3 ns 0-100 % ramps (50 % point
*    0.15 ns after the ramp starts). The outputs are ideal sources to
*    ground: vss must be the deck's ground.
* The d_cosim vectors list bits from the most significant down (see
* rtl/clkgen_cosim.sv): din = [rst_n clk], dout = ph[9:0] = [ph_rst ... ph_t1].
.subckt clkgen_cosim clk rst_n ph_t1 ph_t2 ph_t3 ph_t4 ph_t5 ph_i2 ph_cmp ph_cm ph_fs ph_rst vdd vss
Ain  [%vd(rst_n vss) %vd(clk vss)] [d_rst_n d_clk] clkgen_in
.model clkgen_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
Adut [d_rst_n d_clk]
+    [d_rst d_fs d_cm d_cmp d_i2 d_t5 d_t4 d_t3 d_t2 d_t1] clkgen_vl
Aout [d_t1 d_t2 d_t3 d_t4 d_t5 d_i2 d_cmp d_cm d_fs d_rst]
+    [ph_t1 ph_t2 ph_t3 ph_t4 ph_t5 ph_i2 ph_cmp ph_cm ph_fs ph_rst] clkgen_out
.model clkgen_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+    input_load=1e-15 t_rise=0.3n t_fall=0.3n
.ends clkgen_cosim
