# mp_pfd timing constraints

# define the clocks
create_clock -name REF -period 6.25 [get_ports REF]
create_clock -name FB -period 6.25 [get_ports FB]

# derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {REF FB RESET_B}]
set_load 0.01 [all_outputs]
set_input_delay 1.0 -clock REF [get_ports RESET_B]

# The outputs feed no register. Each leaves 0.5 ns of the period to the slices it drives.
set_output_delay 0.5 -clock REF [get_ports {UP UPB}]
set_output_delay 0.5 -clock FB [get_ports {DN DNB}]

# Each cross-coupled NAND pair is a loop. It is cut at the arc the timer picks anyway,
# which leaves the end of each pulse (A of pair_upb, then B of pair_up) timed.
set_disable_timing -from B -to Y [get_cells {pair_upb pair_dnb}]

# REF and FB have no fixed phase. Every path between them runs through the clear of the
# flip-flops or the end of the pulses, and is bounded by about half a period with no hold check.
set crossing [get_pins {clear_flop/Y clear_pulse/Y}]
set_max_delay 3.0 -ignore_clock_latency -from [get_clocks REF] -through $crossing -to [get_clocks FB]
set_max_delay 3.0 -ignore_clock_latency -from [get_clocks FB] -through $crossing -to [get_clocks REF]
set_false_path -hold -from [get_clocks REF] -through $crossing -to [get_clocks FB]
set_false_path -hold -from [get_clocks FB] -through $crossing -to [get_clocks REF]
