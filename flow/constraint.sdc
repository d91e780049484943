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
# COMP comes 1.67 ns after STROBE at ss_cold, the comparator bench's slowest decision on its
# sampled input through the SR latch, and about 0.2 ns is added for STROBE's lag behind LCLK and
# the wire. It is taken on the falling edge, and the trial code must then pass the trim latches
# inside the same low phase.
set_input_delay -clock lclk -max 1.9 [get_ports comp]
set_input_delay -clock lclk -min 0.1 [get_ports comp]
set_input_delay -clock lclk -max 1.5 [get_ports pp]
set_input_delay -clock lclk -min 0.1 [get_ports pp]

# Enable and bias good
# They clear the synchronizer at any time and its two stages time the release, so only a
# bound on the reset path is kept.
set_input_delay -clock lclk 0.0 [get_ports {en biasok}]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {en biasok}]
set_false_path -hold -from [get_ports {en biasok}]

# SEL, CAL and DONE
# The analog blocks need them 1 ns before the next rising edge.
set_output_delay -clock lclk -max 1.0 [get_ports {sel cal done}]
set_output_delay -clock lclk -min 0.0 [get_ports {sel cal done}]

# Trims
# A trim array takes its code when AMP rises, 0.39 ns after CLK at ff_hot and 0.81 ns at
# ss_cold (phasegen bench), while LCLK is two gates after CLK. A code at the pins by LCLK's
# rising edge therefore leaves the trim drivers their delay.
set_output_delay -clock lclk -max 0.0 [get_ports {trima* trimb*}]
set_output_delay -clock lclk -min 0.0 [get_ports {trima* trimb*}]
