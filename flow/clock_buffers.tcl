# DIVIDER BUFFERS
# Each divider register drives its clock's pins through a buffer that carries the generated
# clock, and any data load stays on the register, off the tree. The clk_word port moves to its
# buffer's output, so that its wire does not slow the register.
# A plain buffer, since the tree builder skips a net that a clock buffer drives (CTS-0105).
# dont_touch keeps it through repair and buffer removal.
proc rx_clock_pins {net} {
  set pins {}
  foreach pin [get_pins -of_objects [get_nets $net] -filter "direction == input"] {
    if {[get_property $pin lib_pin_name] == "CLK"} {
      lappend pins $pin
    }
  }
  return $pins
}

# clk_half leaves the data path for lane b's, and synthesis may name its net either way.
set half_net u_path.clk_half
if {[llength [get_nets -quiet clk_half]] == 1} {
  set half_net clk_half
}

foreach {net buffer} [list $half_net rx_clock_half_buffer clk_word rx_clock_word_buffer] {
  insert_buffer -net [get_nets $net] -load_pins [rx_clock_pins $net] \
    -buffer_cell sky130_fd_sc_hd__buf_4 -buffer_name $buffer
  # insert_buffer appends a number to the name
  set_dont_touch [get_cells $buffer*]
}

set block [ord::get_db_block]
set word_buffer [$block findInst [get_full_name [get_cells rx_clock_word_buffer*]]]
set port [$block findBTerm clk_word]
$port disconnect
$port connect [[$word_buffer findITerm X] getNet]

# Constraints again, now with the clocks on the buffers
read_sdc $::env(RX_SDC_FILE)
