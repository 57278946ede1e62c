# The stock global route redefines the clock without its waveform while it writes
# updated_clks.sdc, so we read our constraints again before its SDC is written.
read_sdc $::env(DWA_SDC_FILE)
set_propagated_clock [all_clocks]
