current_design cusp_seq

set period 31.25
create_clock -name clk -period $period [get_ports clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
# 0.1 pF is about the gate of the 40 um fast-charge switch with its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.1 [all_outputs]

# design rules
set_max_fanout 10 [current_design]

# en and fc_cyc are quasi-static. fc_cyc settles before en rises, and the release of en is
# synchronised in the logic, so both keep a half-period bound and lose their hold and removal checks.
set quasi_static [get_ports {en fc_cyc[*]}]
set_input_delay -clock clk -max [expr {0.5 * $period}] $quasi_static
set_input_delay -clock clk -min 0 $quasi_static
set_false_path -hold -from $quasi_static

# fc, clamp and ready drive analog switch gates with no clock of their own
set_output_delay -clock clk -max [expr {0.5 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
