# The routed logic's power at tt, with the switching of a PRBS run in run. The VCD gives the
# ports their activity. Registers keep their RTL names with a suffix, so each register's Q
# takes the activity of its RTL bit from the array that rx.bench.power writes, and OpenSTA
# carries it through the logic between them.
source [file join [file dirname [info script]] load.tcl]
read_vcd -scope $::env(SCOPE) $::env(VCD)
source $::env(ACTIVITY)

set registers 0
set annotated 0
foreach register [all_registers -cells] {
  incr registers
  set key [regsub {\$_[A-Za-z0-9_]+$} [get_full_name $register] {}]
  set q [get_pins -quiet -of_objects $register -filter "lib_pin_name == Q"]
  if {[info exists rx_activity($key)] && [llength $q] == 1} {
    lassign $rx_activity($key) density duty
    set_power_activity -pins $q -density $density -duty $duty
    incr annotated
  }
}

report_activity_annotation
report_power -digits 4
report_power -instances [get_cells *] -format json -digits 4 > $::env(INSTANCE_POWER)
puts "rx registers $registers"
puts "rx registers_annotated $annotated"

# CLOCK GATES
# report_power gives a gate's GCLK the clock's density times the enable's duty, plus the
# enable's density times the clock's duty, the enable taking the run's activity. The registers
# behind a gate held off in the run are charged no clock. Each gate's activity is printed for the
# bench to count those that are off.
set gated_clocks [get_pins -quiet -of_objects [get_cells *] -filter "lib_pin_name == GCLK"]
foreach gated_clock $gated_clocks {
  set gate [get_cells -of_objects $gated_clock]
  set clock_pin [get_pins -of_objects $gate -filter "lib_pin_name == CLK"]
  lassign [get_property $gated_clock activity] density duty
  set clock_density [lindex [get_property $clock_pin activity] 0]
  puts "rx clock_gate [get_full_name $gate] $density $duty $clock_density"
}
puts "rx clock_gates [llength $gated_clocks]"
