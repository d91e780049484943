# Calibration logic constraints

current_design cal_sar

# LCLK from the phase generator
set clk_period 5.0
create_clock -name lclk -period $clk_period [get_ports lclk]
set_clock_uncertainty -setup 0.10 [get_clocks lclk]
set_clock_uncertainty -hold 0.05 [get_clocks lclk]

# Derate every delay by 5 percent
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads at the analog boundary
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Comparator decision and phase
# Both settle within 1.5 ns of the rising edge and are taken on the falling edge, so 1 ns is left.
set_input_delay -clock lclk -max 1.5 [get_ports {comp pp}]
set_input_delay -clock lclk -min 0.1 [get_ports {comp pp}]

# Enable and bias good
# They clear the synchronizer at any time and its two stages time the release, so only a
# bound on the reset path is kept.
set_input_delay -clock lclk 0.0 [get_ports {en biasok}]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {en biasok}]
set_false_path -hold -from [get_ports {en biasok}]

# Trims, SEL, CAL and DONE
# The analog blocks need them 1 ns before the next rising edge.
set_output_delay -clock lclk -max 1.0 [all_outputs]
set_output_delay -clock lclk -min 0.0 [all_outputs]
