# Timing constraints of the test-bus sequencer
current_design seq

# tester clock
create_clock -name tck -period 10.0 [get_ports tck]
set period [get_property [get_clocks tck] period]
set_clock_uncertainty -setup 0.2 [get_clocks tck]
set_clock_uncertainty -hold 0.05 [get_clocks tck]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks tck]
}

# drivers and loads
# tm feeds only the input of tm_buf. Each tsel line carries the 0.15 pF of one select-driver input.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.030 [get_ports tm]
set_load 0.150 [get_ports {tsel[*]}]

# port budgets
# test_en and trst_n both clear the register through its reset pins, so each carries a budget and
# the flow checks recovery and removal from either one.
set control_inputs [get_ports {test_en trst_n}]
set_input_delay -clock tck -max [expr {0.2 * $period}] $control_inputs
set_input_delay -clock tck -min [expr {0.01 * $period}] $control_inputs
set_output_delay -clock tck -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock tck -min 0.0 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
