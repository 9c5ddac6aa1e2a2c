# ds_controller timing constraints (times in ns, loads in pF)
current_design ds_controller

# Clock
# We constrain 8.4 us, the shortest period that CLK may have, because 2 + IDLE_CYCLES = 6 periods
# must cover the 50 us bias start-up. The nominal 20 us (50 kHz) then has more room still.
set clk_period 8400
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 1.0 [get_clocks CLK]
set_clock_uncertainty -hold 0.1 [get_clocks CLK]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# T and D each drive the switch pair and inverter of up to four array units (about 40 fF of
# gate), and E those of one fine element, over some 300 um of wire. SUM, DONE and CLIP go to a
# receiving gate across the die.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.1 [get_ports {T[*] E[*] D[*]}]
set_load 0.05 [get_ports {SUM[*] DONE CLIP}]

# Port delays from the tree's mean arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

# ADC_CODE comes from the ADC's output register on CLK. We take its clock-to-output as 0.2 ns
# (fast corner, short wire) to 5 ns (slow corner, a wire across the die).
set_input_delay {*}$outside -max 5.0 [get_ports {ADC_CODE[*]}]
set_input_delay {*}$outside -min 0.2 [get_ports {ADC_CODE[*]}]

# The array switches must have moved 100 ns after the edge, which leaves the OTA the rest of the
# period to settle before the ADC samples on the next edge.
set_output_delay {*}$outside -max [expr {$clk_period - 100.0}] [get_ports {T[*] E[*] D[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {T[*] E[*] D[*]}]

# Other domains
# K, RANGE and QUICK come from the tester's domain and are held through a measurement. A change
# reaches the state machine only through the two-flop restart path, and is captured at least a
# period later, so their delay is bounded rather than timed against CLK. The input delay of zero
# only gives the ports a start point, and the max delay replaces its setup check.
set held_inputs [get_ports {K[*] RANGE QUICK}]
set_input_delay 0.0 -clock CLK $held_inputs
set_max_delay 100.0 -ignore_clock_latency -from $held_inputs
set_false_path -hold -from $held_inputs

# EN and READY clear the reset synchroniser at once and are released through its two flip-flops.
set reset_inputs [get_ports {EN READY}]
set_input_delay 0.0 -clock CLK $reset_inputs
set_max_delay 20.0 -ignore_clock_latency -from $reset_inputs
set_false_path -hold -from $reset_inputs

# SUM, DONE and CLIP are read in another domain, which synchronises DONE before it reads SUM.
set read_outputs [get_ports {SUM[*] DONE CLIP}]
set_output_delay 0.0 -clock CLK $read_outputs
set_max_delay 100.0 -ignore_clock_latency -to $read_outputs
set_false_path -hold -to $read_outputs
