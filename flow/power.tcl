# Power of the routed sar_logic at the typical corner, with the activity of the routed netlist converting

read_db $::env(CIEL_ODB)
read_liberty $::env(CIEL_TYPICAL_LIB)

set ::clock_tree_built 1
read_sdc $::env(CIEL_SDC)
read_spef $::env(CIEL_SPEF)

read_vcd -scope activity_tb/dut $::env(CIEL_VCD)
report_activity_annotation
report_power -digits 9

# Clock network by instance. OpenSTA counts a cell in the clock group when every output carries a clock, so
# the clock gates are split out of that group here.
set clock_cells {}
foreach cell [get_cells *] {
  set outputs [get_pins -of_objects $cell -filter "direction == output"]
  set clocked [expr {[llength $outputs] > 0}]
  foreach pin $outputs {
    if {[llength [get_property $pin clocks]] == 0} {
      set clocked 0
    }
  }
  if {$clocked} {
    lappend clock_cells $cell
  }
}

puts "ciel: clock network"
report_power -instances $clock_cells -digits 9
puts "ciel: end"

puts "ciel: clock gates"
report_power -instances [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*"] -digits 9
puts "ciel: end"
