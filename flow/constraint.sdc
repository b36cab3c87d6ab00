current_design babrix_amo

source /opt/signoff/sdc.tcl

# baseband sample clock, 40 MHz
create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set baseband [get_ports {amo_en level_a level_b delay[*]}]
set selects [get_ports {sel_a sel_b}]

# baseband drivers
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $baseband [get_ports rst_n]]

# A select sees the 3 um gate of its rail switch's select buffer and a few hundred microns of wire.
set_load 0.05 $selects

# The baseband launches the levels from its own flip-flops on the same clock, and its clock-to-output
# and the wire across the die take at most a fifth of the period.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 5.0 $baseband
set_input_delay {*}$outside -min 0.5 $baseband

# The rail switches' gate drivers are not clocked, so a select must simply reach them within 5 ns of
# the edge, well ahead of the rail's own transition.
set_output_delay {*}$outside -max 20.0 $selects
set_output_delay {*}$outside -min 0.0 $selects

# rst_n is asynchronous and only its release is synchronised, so it keeps a bound and no hold check.
# Its input delay only gives the bound a start.
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
