# Setup and hold of the routed sar_logic at one library, clock-gate enables included

# One library a session, because OpenSTA mixes the corners of one session in the latency of a generated
# clock, and cmp is timed against CMPCLK
set corner $::env(CIEL_TIMING_CORNER)

read_db $::env(CIEL_ODB)
define_corners $corner
read_liberty -corner $corner $::env(CIEL_LIB_DIR)/sky130_fd_sc_hd__$corner.lib

set ::clock_tree_built 1
read_sdc $::env(CIEL_SDC)
read_spef -corner $corner $::env(CIEL_SPEF)

# Worst path of each group, then the worst over all
foreach {kind delay} {setup max hold min} {
  puts "ciel: checks $kind $corner"
  report_checks -path_delay $delay -format end -group_path_count 1 -digits 3
  puts "ciel: end"
}
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# Clock gates: what each one clocks, then its enable's setup and hold
proc clock_loads {pin} {
  set registers 0
  set buffers 0
  foreach load [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == input"] {
    if {[get_property $load is_register_clock]} {
      incr registers
      continue
    }
    set cell [get_cells -of_objects $load]
    set outputs [get_pins -of_objects $cell -filter "direction == output"]
    if {[llength $outputs] == 1 && [regexp {__(clk)?(buf|inv)} [get_property $cell ref_name]]} {
      lassign [clock_loads $outputs] below_registers below_buffers
      incr registers $below_registers
      incr buffers [expr {$below_buffers + 1}]
    }
  }
  return [list $registers $buffers]
}

set gates [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*"]
foreach gate $gates {
  set name [get_full_name $gate]
  set clocks [lmap clock [get_property [get_pins $name/GCLK] clocks] {get_full_name $clock}]
  lassign [clock_loads [get_pins $name/GCLK]] registers buffers
  puts "ciel: gate $name [get_property $gate ref_name] clocks {$clocks} registers $registers buffers $buffers"
}
foreach gate $gates {
  set name [get_full_name $gate]
  foreach {kind delay} {setup max hold min} {
    foreach path [find_timing_paths -to [get_pins $name/GATE] -path_delay $delay] {
      puts "ciel: gate check $name $corner $kind [format %.3f [get_property $path slack]]"
    }
  }
}

puts "ciel: registers [llength [all_registers -edge_triggered]]"

# Pins that the asynchronous inputs reach through buffers, which their false paths must stop at
proc net_loads {net} {
  set loads {}
  foreach load [get_pins -of_objects $net -filter "direction == input"] {
    set cell [get_cells -of_objects $load]
    set outputs [get_pins -of_objects $cell -filter "direction == output"]
    if {[llength $outputs] == 1 && [regexp {__(buf|clkbuf|dlygate|dlymetal)} [get_property $cell ref_name]]} {
      lappend loads {*}[net_loads [get_nets -of_objects $outputs]]
    } else {
      lappend loads [get_full_name $load]
    }
  }
  return $loads
}

foreach port {rst_n test_en} {
  foreach load [net_loads [get_nets $port]] {
    puts "ciel: load $port $load"
  }
}

# Slew and capacitance against Liberty
puts "ciel: max_slew violations [sta::max_slew_violation_count]"
puts "ciel: max_capacitance violations [sta::max_capacitance_violation_count]"

# Unconstrained ports and the three worst paths of each kind, for the reader
check_setup -verbose
foreach delay {max min} {
  report_checks -path_delay $delay -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} \
    -digits 3
}
