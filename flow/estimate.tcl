read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)

# WORD CLOCK
create_clock -name clk_word -period $::env(PERIOD) [get_ports clk]
set inputs [delete_from_list [all_inputs] [get_ports clk]]
# Inputs come from registers of the stage before: a fifth of the period for their clock to Q
set_input_delay [expr {0.2 * $::env(PERIOD)}] -clock clk_word $inputs
set_output_delay 0 -clock clk_word [all_outputs]

report_checks -path_delay max -group_path_count 2 -sort_by_slack -fields {fanout net} -digits 2
puts "worst slack [format %.2f [sta::worst_slack -max]] ns"

# CARRY LOOP
# From the carry register back to itself, when the top has one
set loop [get_nets -quiet [expr {[info exists ::env(LOOP)] ? $::env(LOOP) : {carry_q[*]}}]]
if {[llength $loop] > 0} {
  set carry_cells [get_cells -of_objects [get_pins -of_objects $loop -filter "direction == output"]]
  puts "carry loop:"
  report_checks -path_delay max -from $carry_cells -to $carry_cells -fields {fanout net} -digits 2
}
