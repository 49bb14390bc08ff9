# Counter timing constraints

current_design counter

# clocks
# clk_ref covers the chip's 32.768 kHz reference and the co-simulation's 524.288 kHz one.
create_clock -name clk_ref -period 1000 [get_ports clk_ref]
create_clock -name vfc_clk -period 2000 [get_ports vfc_clk]

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# settings and results against clk_ref
set_input_delay -max 200 -clock clk_ref [get_ports {gate_log2[*] duty}]
set_input_delay -min 0 -clock clk_ref [get_ports {gate_log2[*] duty}]
set_output_delay -max 200 -clock clk_ref [get_ports {code[*] valid vfc_en}]
set_output_delay -min 0 -clock clk_ref [get_ports {code[*] valid vfc_en}]

# leave the reset pin untimed
# rst_n reaches the clk_ref registers through the counter's own two-flop reset synchroniser, and
# the Gray register while vfc_clk is still, which no constraint can show.
set_false_path -from [get_ports rst_n]

# bound the Gray bus into the synchroniser
# The clocks stay related, so the crossing is timed, and this bound replaces its setup check.
# At 10 ns, 0.5% of a vfc_clk period, every bit of a word settles long before the next vfc_clk
# edge, so sync_meta catches the old or the new word, one bit apart. The bound starts at the
# clock because synthesis leaves some gray_q registers without their name.
set_max_delay 10 -ignore_clock_latency -from [get_clocks vfc_clk] -to [get_cells {sync_meta[*]*}]
