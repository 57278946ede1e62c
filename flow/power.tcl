# Logic power at the typical corner on the final layout

read_liberty $::env(TYPICAL_LIB_FILE)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# activity
# Each thermometer bit is assumed to toggle every other cycle, and the reset is held inactive.
# The clock's own activity follows from its 390.625 ns period (2.56 MHz).
set_power_activity -input -activity 0.5
set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1

report_power -digits 6 > $::env(REPORTS_DIR)/6_power_typical.rpt
