# DWA pointer constraints, registered on the falling edge of phi1e

current_design dwa

set period 390.625

# clock
# phi1e is high for 184.3 ns from the start of phi1 and has 1 ns edges.
create_clock -name clk -period $period -waveform {0 184.3} [get_ports clk]
set_input_transition 1.0 [get_ports clk]

# thermometer and reset
# The comparators decide within 100 ns of phi1, which rises 206.3 ns after phi1e falls, and hold
# their outputs until phi1 rises again. Their output inverters are about the size of an inv_1.
# The reset comes slowly from outside and is timed like the thermometer.
set inputs [get_ports {thermometer[*] rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $inputs
set_input_delay -clock clk -clock_fall -max 306.0 $inputs
set_input_delay -clock clk -clock_fall -min 206.0 $inputs

# selects and code
# They must reach the DAC switch buffers before phi2 rises, 11 ns after phi1e falls. The output
# delay counts back from the next falling edge, so period - 11 ns of it leaves 11 ns.
# Each select drives one inverter of the DAC drive and its wire.
# They are held to change no earlier than the edge, although the previous phi2 ended 192 ns before it.
set outputs [all_outputs]
set_load 0.005 $outputs
set_output_delay -clock clk -clock_fall -max [expr {$period - 11.0}] $outputs
set_output_delay -clock clk -clock_fall -min 0.0 $outputs

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
