current_design sar_logic

# 8 MHz
set period 125.0
set half [expr {$period / 2}]
create_clock -name clk -period $period [get_ports clk]

# CMPCLK is clk inverted, through the clock gate of cmp_enable and the AND with the internal reset, and
# the comparator decides on its rising edge. The clock is traced through those cells alone. STA checks the
# gate's enable from the library cell but infers no gating check on the AND. None is needed, because
# reset_n rises only after a high phase of clk in reset, in which the gate's latch took cmp_enable's reset
# value, so CMPCLK is low when it rises.
create_generated_clock -name cmp_clk -source [get_ports clk] -combinational -invert [get_ports cmp_clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% on every cell and net, late and early
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95

# The tester changes the selects and the trims within 40 ns after a falling edge
set tester_pins [get_ports {test_side test_sel[*] trimp5[*] trimp6[*] trimp7[*] trimp8[*] trimp9[*]
                            trimn5[*] trimn6[*] trimn7[*] trimn8[*] trimn9[*]}]
set_input_delay -clock clk -clock_fall -max 40.0 $tester_pins
set_input_delay -clock clk -clock_fall -min 0.0 $tester_pins
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $tester_pins

# rst_n reaches only the reset synchroniser's two flops, whose release may be metastable. Every other
# register's recovery and removal is timed from the reset_n flop.
set_false_path -from [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports rst_n]

# test_en meets its own two-flop synchroniser
set_false_path -from [get_ports test_en]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports test_en]

# The comparator decides within comp_delay's 40 ns of CMPCLK rising. Its NOR output latch is no stronger
# than a minimum inverter.
set_input_delay -clock cmp_clk -max 40.0 [get_ports cmp]
set_input_delay -clock cmp_clk -min 0.0 [get_ports cmp]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 [get_ports cmp]

# Plates, switches and the comparator get 62.5 ns from the edge that moves them, of which the drivers
# need 50 ns, so every analog output must settle within 10 ns of the edge that launches it
set analog_outputs [get_ports {tps tps_lsb smp smp_trimp[*] smp_trimn[*] up_p[*] dn_p[*] up_n[*] dn_n[*]}]
set_output_delay -clock clk -max [expr {$half - 10.0}] $analog_outputs
set_output_delay -clock clk -clock_fall -max [expr {$half - 10.0}] -add_delay $analog_outputs
set_output_delay -clock clk -min 0.0 $analog_outputs
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $analog_outputs

# Codes and error words are taken by the chip's logic on the next rising edge, with half a cycle to spare
set result_outputs [get_ports {code[*] code_valid err[*] err_valid err_flag busy}]
set_output_delay -clock clk -max $half $result_outputs
set_output_delay -clock clk -min 0.0 $result_outputs

# Gate loads of the converter on each output, and a cell input on each result
source $::env(CIEL_LOADS)
