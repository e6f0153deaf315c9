# beam_state constraints for the flow and for the routed timing
current_design beam_state

# clocks
# All three get the 20 ns sclk period, with the phases that the channel bench drives: sclk rises at 0,
# load rises on an sclk falling edge and falls one period after the last rising one, and the select
# lines change on the strobe's falling edge, half a period ahead of its rise.
set sclk_period 20.0
create_clock -name sclk -period $sclk_period -waveform [list 0 [expr {$sclk_period / 2}]] [get_ports sclk]
create_clock -name load -period $sclk_period -waveform [list [expr {$sclk_period / 2}] $sclk_period] [get_ports load]
create_clock -name strobe -period $sclk_period -waveform [list 0 [expr {$sclk_period / 2}]] [get_ports strobe]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5% derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set data_inputs [get_ports {sdi sel_state[*] sel_band rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {sclk load strobe}]
set_load 0.01 [all_outputs]

# serial data and selects
# The bench changes sdi on the falling edge of sclk and the selects on the falling edge of strobe.
set_input_delay -clock sclk -clock_fall -max 2.0 [get_ports sdi]
set_input_delay -clock sclk -clock_fall -min 0.0 [get_ports sdi]
set_input_delay -clock strobe -clock_fall -max 2.0 [get_ports {sel_state[*] sel_band}]
set_input_delay -clock strobe -clock_fall -min 0.0 [get_ports {sel_state[*] sel_band}]

# codes to the DAC buffers
# A new state must reach the outputs within 1 ns of the strobe pin, so the output delay takes the
# rest of the period.
set strobe_to_code 1.0
set_output_delay -clock strobe -max [expr {$sclk_period - $strobe_to_code}] [all_outputs]
set_output_delay -clock strobe -min 0.0 [all_outputs]

# static crossings
# The protocol keeps each source still for at least one sclk period around the capturing edge: sclk
# stops a period before load falls, load rises again before the next frame's first sclk edge, and a
# strobe follows the last write by a period. Each crossing keeps a bound of half that period, and
# its same-edge hold check, which the protocol never exercises, is dropped.
set crossing_bound [expr {$sclk_period / 2}]
set_max_delay -ignore_clock_latency $crossing_bound -from [get_clocks sclk] -to [get_clocks load]
set_false_path -hold -from [get_clocks sclk] -to [get_clocks load]
set_max_delay -ignore_clock_latency $crossing_bound -from [get_clocks load] -to [get_clocks sclk]
set_false_path -hold -from [get_clocks load] -to [get_clocks sclk]
set_max_delay -ignore_clock_latency $crossing_bound -from [get_clocks load] -to [get_clocks strobe]
set_false_path -hold -from [get_clocks load] -to [get_clocks strobe]

# asynchronous reset
# rst_n is released while every clock is still, so its recovery paths keep only the same bound.
set_max_delay -ignore_clock_latency $crossing_bound -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
