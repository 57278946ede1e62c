# Logic power at the typical corner on the final layout, at both clocks

read_liberty $::env(TYPICAL_LIB_FILE)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# activity
# Each thermometer bit is assumed to toggle every other cycle, and the reset is held inactive.
# The clock's own activity follows from its period, 390.625 ns (2.56 MHz) and then 1562.5 ns
# (640 kHz, lp high), with phi1e high for the same share of each.
set_power_activity -input -activity 0.5
set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1

report_power -digits 6 > $::env(REPORTS_DIR)/6_power_typical.rpt

# The input activity is a rate taken from the clock when it is set, so it is set again.
create_clock -name clk -period 1562.5 -waveform {0 770.25} [get_ports clk]
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0.5
set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1
report_power -digits 6 > $::env(REPORTS_DIR)/6_power_typical_640khz.rpt
