# The band search runs the ring to its top code, above the 500 MHz that the data path is built
# for. Only what the search needs is timed there: the divider with its resets, and the fll's
# word count up to its synchroniser.
set ::rx_clk_r_period $::env(TOP_PERIOD)
source [file join [file dirname [info script]] load.tcl]

set patterns {
  u_path.reset_sync* u_path.slow_rst*
  u_path.count_hold* u_path.u_deser.count* u_path.u_deser.clk_half* u_path.u_deser.clk_word*
  u_word_reset.* u_fll.word_* u_fll.u_gray.meta*
}
set endpoints {}
foreach pattern $patterns {
  set cells [get_cells -quiet $pattern]
  if {[llength $cells] == 0} {
    puts "rx error no cell matches $pattern"
    exit 1
  }
  set endpoints [concat $endpoints $cells]
}

report_checks -path_delay max -to $endpoints -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -to $endpoints -group_path_count 3 -fields {slew cap fanout} -digits 3

# Worst slack over every path group into the endpoints
proc rx_worst {delay endpoints} {
  set paths [find_timing_paths -path_delay $delay -to $endpoints -group_path_count 1 -endpoint_path_count 1]
  if {[llength $paths] == 0} {
    puts "rx error no $delay path into the top code's endpoints"
    exit 1
  }
  set worst {}
  foreach path $paths {
    set slack [get_property $path slack]
    if {$worst eq {} || $slack < $worst} {
      set worst $slack
    }
  }
  return $worst
}

puts "rx corner $::env(CORNER)"
puts "rx top_period_ns [format %.4f [get_property [get_clocks clk_r] period]]"
puts "rx top_endpoints [llength $endpoints]"
puts "rx top_setup_slack_ns [format %.4f [rx_worst max $endpoints]]"
puts "rx top_hold_slack_ns [format %.4f [rx_worst min $endpoints]]"
