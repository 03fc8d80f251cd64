# Power of the routed sar_logic at the typical corner, with the activity of the routed netlist converting

read_db $::env(CIEL_ODB)
read_liberty $::env(CIEL_TYPICAL_LIB)

set ::clock_tree_built 1
read_sdc $::env(CIEL_SDC)
read_spef $::env(CIEL_SPEF)

read_vcd -scope activity_tb/dut $::env(CIEL_VCD)
report_activity_annotation
report_power -digits 9
