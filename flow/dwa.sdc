current_design dwa

# Budgets
set select_budget 1.0
set driver_setup 0.4

# Clocks
# ph1 clocks the pointer. The virtual clock decision marks the code settling 2 ns after
# the 25 ns latch edge, and the virtual ph2dac is the DAC phase.
create_clock -name clk -period 50 -waveform {1.5 25} [get_ports clk]
create_clock -name decision -period 50 -waveform {27 52}
create_clock -name ph2dac -period 50 -waveform {29.5 50}

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_12 -pin Y [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {therm[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]

# Each select drives an inv_1 and a nand2_1 input (4.6 fF) and the wire to the drivers
set_load 0.010 [get_ports {sel[*]}]

# Code, valid until the next latch edge
set_input_delay -clock decision -max 0.0 [get_ports {therm[*]}]
set_input_delay -clock decision -min -2.0 [get_ports {therm[*]}]

# Reset, released after a latch edge
set_input_delay -clock clk -clock_fall -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports rst_n]

# Selects, settled before ph2dac rises and held until it falls. The drivers' inverted
# select must also settle before the edge.
set_output_delay -clock ph2dac -max $driver_setup [get_ports {sel[*]}]
set_output_delay -clock ph2dac -clock_fall -min 0.0 -add_delay [get_ports {sel[*]}]

# The transistor runs give the logic 1 ns from therm to sel, less than the 2.1 ns that the
# edges allow, so the path is held to that delay. A max_delay to an output port counts the
# output delay too, so it is added back here. The code's input delay is zero, so the path's
# arrival time is the logic delay itself.
set_max_delay [expr {$select_budget + $driver_setup}] \
  -from [get_ports {therm[*]}] -to [get_ports {sel[*]}]
