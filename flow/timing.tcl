source [file join [file dirname [info script]] load.tcl]

# What the session applied, derates included, for the bench to read back
write_sdc -no_timestamp $::env(APPLIED_SDC)

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
# Window logic alone, and its carry loop
report_checks -path_delay max -to [get_cells u_path.u_dsw.*] -digits 3
report_checks -path_delay max -from [get_cells u_path.u_dsw.carry_q*] -to [get_cells u_path.u_dsw.carry_q*] -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_design_area

puts "rx corner $::env(CORNER)"
puts "rx setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts "rx hold_slack_ns [format %.4f [sta::worst_slack -min]]"
# Logic cells, without taps, fill and decaps
set logic_cells 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master getType] == "CORE" && ![string match *decap* [$master getName]]} {
    incr logic_cells
  }
}
puts "rx cells $logic_cells"
