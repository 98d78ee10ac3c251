# Synthesis timing at one corner

# read the synthesised netlist
foreach lib $::env(ANNEX_LIBS) {
  read_liberty $lib
}
read_db $::env(ANNEX_ODB)
read_sdc $::env(ANNEX_SDC)

# The reset tree is buffered only at placement, so its recovery checks are left to the final timing.
set sta_recovery_removal_checks_enabled 0

# same derate as the final timing
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# report
report_units
report_clock_properties
report_checks -path_delay max -group_path_count 5 -digits 2
