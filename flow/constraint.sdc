# dac_logic timing
current_design dac_logic

# Clock
create_clock -name clk_div -period 2.0 [get_ports clk]
set_propagated_clock [get_clocks clk_div]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_input_transition 0.1 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {da[*] db[*] rst_n}]
set_load 0.005 [all_outputs]

# Inputs
# da and db may change as clk_div rises at the pin, ahead of the clock at the flip-flops.
set words [get_ports {da[*] db[*]}]
set_input_delay -clock clk_div -max 1.0 $words
set_input_delay -clock clk_div -min 0.0 $words

# Outputs
# Lanes are due at the mux 1.2 ns after E0 and clk_div rises up to 0.25 ns after E0, so 2.0 - 0.95.
set lanes [get_ports {a[*] b[*]}]
set_output_delay -clock clk_div -max 1.05 $lanes
set_output_delay -clock clk_div -min 0.0 $lanes

# Reset
# rst_n rises while the divider holds clk_div low for two more ck periods, so it gets a recovery
# check within one clk_div period and no removal check.
set_input_delay -clock clk_div 0.0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
