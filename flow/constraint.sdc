# Clock generator constraints
current_design clkgen

# master clock, 20 MHz
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# inputs
# rst_n is asynchronous and enters through the two-flop synchroniser.
set_false_path -from [get_ports rst_n]
set_input_transition 0.2 [all_inputs]

# outputs, pF
# Each phase drives one nonov first gate and about 50 um of met1 (5 fF).
# The gate draws 11.48 fF at ss, -40 C, 1.62 V and 13.54 fF at ff, 125 C,
# 1.98 V (gate_load bench, schematic of nonov): both corners take the larger.
set_output_delay 0.0 -clock clk [all_outputs]
set_load 0.0186 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
