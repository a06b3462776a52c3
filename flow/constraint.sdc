# CLOCKS
# clk_r is ring phase 0 at the lane's port, ref_clk the board's reference. The timing step sets
# rx_clk_r_period to time the divider and the fll's count at the ring's top code.
set clk_r_period 2.0
if {[info exists ::rx_clk_r_period]} {
  set clk_r_period $::rx_clk_r_period
}
create_clock -name clk_r -period $clk_r_period [get_ports clk_r]
create_clock -name ref_clk -period 8.0 [get_ports ref_clk]

# deser divides clk_r by 2 and by 4 in two registers decoded from one count. Each generated
# clock sits on the buffer after its register (flow/clock_buffers.tcl), since one on a register's
# own output stops the tree builder. Until the buffer exists it sits on the register's output.
# clk_half leaves the data path for lane b's, and synthesis may name its net either way.
proc rx_divider_pin {nets buffer} {
  set pin [get_pins -quiet $buffer*/X]
  if {[llength $pin] == 0} {
    foreach net $nets {
      if {[llength [get_nets -quiet $net]] == 1} {
        return [get_pins -of_objects [get_nets $net] -filter "direction == output"]
      }
    }
  }
  return $pin
}
set half_pin [rx_divider_pin {clk_half u_path.clk_half} rx_clock_half_buffer]
set word_pin [rx_divider_pin clk_word rx_clock_word_buffer]

# Half-rate clock, 250 MHz, and word clock, 125 MHz. Both rise together every second clk_half edge.
create_generated_clock -name clk_half -source [get_ports clk_r] -divide_by 2 $half_pin
create_generated_clock -name clk_word -source [get_ports clk_r] -divide_by 4 $word_pin

# The word clock forwarded at its port times word and valid. The tree builder stops on two
# clocks on one net (CTS-0114), so it is created once the tree is built, and until then word
# and valid are timed against clk_word.
set word_out clk_word
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  create_generated_clock -name clk_word_out -source $word_pin -divide_by 1 [get_ports clk_word]
  set word_out clk_word_out
  set_propagated_clock [all_clocks]
}

# The ring's period jitter and the reference's
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports {clk_r ref_clk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X \
  [get_ports {reset psel penable pwrite paddr[*] pwdata[*] d[*] d_b[*]}]
set_load 0.01 [all_outputs]

# INPUTS
# The lane's retimer launches d on the falling edge of clk_r: retime_ff's clock to Q and the wire
set_input_delay -clock clk_r -clock_fall -max 0.25 [get_ports {d[*]}]
set_input_delay -clock clk_r -clock_fall -min 0.08 [get_ports {d[*]}]
# Lane b's retimer runs on its own buffer of the same ring phase, a few ps from lane a's, which
# clk_r carries. 20 ps each way bounds the two buffers' skew.
set_input_delay -clock clk_r -clock_fall -max 0.27 [get_ports {d_b[*]}]
set_input_delay -clock clk_r -clock_fall -min 0.06 [get_ports {d_b[*]}]
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -clock ref_clk -max 2.0 $apb_inputs
set_input_delay -clock ref_clk -min 0.2 $apb_inputs

# OUTPUTS
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_output_delay -clock ref_clk -max 2.0 $apb_outputs
set_output_delay -clock ref_clk -min 0.0 $apb_outputs
set lane_controls [get_ports {band[*] fine[*] cal_en bias_en en lane_on lane_on_b}]
set_output_delay -clock ref_clk -max 2.0 $lane_controls
set_output_delay -clock ref_clk -min 0.0 $lane_controls
set_output_delay -clock clk_word -max 2.0 [get_ports {trim[*] trim_b[*]}]
set_output_delay -clock clk_word -min 0.0 [get_ports {trim[*] trim_b[*]}]
# The receiving logic takes both lanes' words on the forwarded clock with up to 0.2 ns of hold
set_output_delay -clock $word_out -max 2.0 [get_ports {word[*] valid word_b[*] valid_b}]
set_output_delay -clock $word_out -min -0.2 [get_ports {word[*] valid word_b[*] valid_b}]

# CROSSINGS
# reset is asserted asynchronously and released through reset_sync in each domain and the
# two-flop synchroniser of rx_digital_path. Bound its skew, no hold check.
# The input delay only gives the bound a start, on the reference clock
set_input_delay -clock ref_clk 0.0 [get_ports reset]
set_max_delay 4.0 -ignore_clock_latency -from [get_ports reset]
set_false_path -hold -from [get_ports reset]

# The data path's resets are released on clk_r into the clk_half and word registers as well.
# count_hold parks deser's count at 00, where clk_half is high and clk_word low, and is released
# the edge after the count has been held there. slow_rst, which holds the clk_half and word
# registers, is released a cycle later, at least two clk_r cycles after the last divided clock
# edge of the parking run and two before either divided clock first rises. No divided clock edge
# comes near a release, so there is no removal check against one. Recovery is checked over those
# two clk_r cycles.
set_false_path -hold -from [get_cells u_path.slow_rst*] -to [get_clocks {clk_half clk_word}]
set_multicycle_path -setup -start 2 -from [get_cells u_path.slow_rst*] -to [get_clocks {clk_half clk_word}]

# The data path's reset stages are asserted together, and each takes its released value or the
# stages before it, so none is asserted at a clock edge and an asserting Q from the clock is no
# path. reset_sync asserts high and slow_rst_n low. Their release is timed, and count_hold,
# which has no set, is timed both ways, into deser's count at the ring's top code too.
set released [get_cells -quiet u_path.reset_sync*]
if {[llength $released] > 0} {
  set_false_path -rise_through [get_pins -of_objects $released -filter "lib_pin_name == Q"]
}
set released_low [get_cells -quiet u_path.slow_rst_n*]
if {[llength $released_low] > 0} {
  set_false_path -fall_through [get_pins -of_objects $released_low -filter "lib_pin_name == Q"]
}

# en asserts the data path's reset and the word clock's at once and is released through their
# synchronisers, so it is bounded like reset and has no hold check. ref_clk and clk_r are
# asynchronous, and en is the one path between them.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks clk_r]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks clk_r]

# clk_word and ref_clk are asynchronous. Every crossing lands on a two-flop synchroniser
# (sync_level, the fll's Gray count) or is a sync_bus value held stable until the request has
# crossed. Half a period bounds the Gray count's skew and keeps a held value ahead of its request.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks clk_word]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks clk_word] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks clk_word]
set_false_path -hold -from [get_clocks clk_word] -to [get_clocks ref_clk]

# The trim override is quasi-static, written only while the lane is stopped or in test. One
# reference period bounds it, less the output's external delay.
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_ports {trim[*] trim_b[*]}]
set_false_path -hold -from [get_clocks ref_clk] -to [get_ports {trim[*] trim_b[*]}]

# MULTICYCLE
# deser's pair and its load_word_early enable change on the clk_r edge before clk_half rises and
# hold for the whole clk_half cycle, and quad loads on the clk_half edge before clk_word rises and
# holds for the whole clk_word cycle. The setup checks are the default ones. Each next change
# comes one fast cycle after the one the default hold check assumes, which lets clk_half's tree
# arrive up to 2 ns after clk_r's and clk_word's up to 4 ns after clk_half's. Lane b's deser
# loads on lane a's enables and takes the same exceptions.
set pair [get_cells {u_path.u_deser.pair* u_path.u_deser.load_word_early* u_path_b.u_deser.pair*}]
set half [get_cells {u_path.u_deser.word_phase* u_path.u_deser.previous* u_path.u_deser.quad*
                     u_path_b.u_deser.word_phase* u_path_b.u_deser.previous* u_path_b.u_deser.quad*}]
set_multicycle_path -hold -start 1 -from $pair -to $half
set_multicycle_path -hold -start 1 -from [get_cells u_path.u_deser.quad*] -to [get_cells u_path.u_deser.group*]
set_multicycle_path -hold -start 1 -from [get_cells u_path_b.u_deser.quad*] -to [get_cells u_path_b.u_deser.group*]

# The fll's moved_fine depends on its band and fine alone, which change only at a window end,
# and is read at a tracking window's end, at least 4096 cycles later. Four cycles for the
# product, the hold check kept at the launching edge.
set moved_fine [get_cells u_fll.moved_fine*]
set_multicycle_path -setup 4 -to $moved_fine
set_multicycle_path -hold 3 -to $moved_fine
