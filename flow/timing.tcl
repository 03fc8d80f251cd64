# Setup and hold of the routed sar_logic at the slow and fast corners, on the extracted parasitics

read_db $::env(CIEL_ODB)

set corners $::env(CIEL_TIMING_CORNERS)
define_corners {*}$corners
foreach corner $corners {
  read_liberty -corner $corner $::env(CIEL_LIB_DIR)/sky130_fd_sc_hd__$corner.lib
}

set ::clock_tree_built 1
read_sdc $::env(CIEL_SDC)

foreach corner $corners {
  read_spef -corner $corner $::env(CIEL_SPEF)
}

# Worst path of each group at each corner, then the worst over all
foreach corner $corners {
  foreach {kind delay} {setup max hold min} {
    puts "ciel: checks $kind $corner"
    report_checks -path_delay $delay -scenes $corner -format end -group_path_count 1 -digits 3
    puts "ciel: end"
  }
}
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# Slew and capacitance against Liberty
puts "ciel: max_slew violations [sta::max_slew_violation_count]"
puts "ciel: max_capacitance violations [sta::max_capacitance_violation_count]"

# Unconstrained ports and the three worst paths of each kind, for the reader
check_setup -verbose
foreach delay {max min} {
  report_checks -path_delay $delay -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} \
    -digits 3
}
