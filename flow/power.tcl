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
