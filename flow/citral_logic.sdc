# CITRAL logic constraints

source /opt/signoff/sdc.tcl

# Clock
create_clock -name word_clk -period 12.8 [get_ports word_clk]
set_clock_uncertainty 0.1 [get_clocks word_clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Port groups
set demux_inputs [get_ports {byte_in[*]}]
set host_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set analog_inputs [get_ports adapt_cmp]
set asynchronous_inputs [get_ports {rstb idle rc_done}]
set host_outputs [get_ports {reg_rdata[*] word[*] locked no_light cal_failed adapt_timeout code_at_limit settled}]
set analog_outputs [get_ports {dac[*] code[*] gain rc_trim[*] rc_start half det_swap int_rst cmp_strobe en}]

# Demultiplexer bytes
# byte_in changes this long after every word_clk edge at the port, the earliest and latest change of
# the demultiplexer's parallel register in tools/demux_timing.py, rounded outward. The window is taken
# over ff, ss and the crossed corners of make crossed, because ss at -20 C and sf at 85 C change last.
set byte_delay_min 3.212
set byte_delay_max 3.299
set_input_delay $byte_delay_max -max -clock word_clk $demux_inputs
set_input_delay $byte_delay_min -min -clock word_clk $demux_inputs
set_input_delay $byte_delay_max -max -clock word_clk -clock_fall -add_delay $demux_inputs
set_input_delay $byte_delay_min -min -clock word_clk -clock_fall -add_delay $demux_inputs

# Host and analog budgets
# The host and the analog blocks each take half the word period, counted from the mean clock at the registers.
set outside [at_mean_arrival word_clk]
set_input_delay {*}$outside -max 6.4 [concat $host_inputs $analog_inputs]
set_input_delay {*}$outside -min 0.5 [concat $host_inputs $analog_inputs]
set_output_delay {*}$outside -max 6.4 [concat $host_outputs $analog_outputs]
set_output_delay {*}$outside -min 0.0 [concat $host_outputs $analog_outputs]

# Asynchronous inputs
# idle and rc_done meet two-flop synchronizers and rstb the reset synchronizer, so only their wire delay is bounded
# and hold is not checked.
set_max_delay 6.4 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
