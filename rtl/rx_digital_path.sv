// Data path from retimed samples to 16-bit words: deser, dynamic sampling window, packer.
module rx_digital_path (
  input  logic        clk_r,
  input  logic        reset,
  input  logic [9:0]  d,
  output logic        clk_word,
  output logic        clk_half,
  output logic        load_pair,      // deser's load enables, for a second data path
  output logic        load_word_early,
  output logic [15:0] word,
  output logic        valid,
  output logic [15:0] err_count,
  output logic [9:0]  last_samples    // latest sample word of the group, on clk_word
);

  // RESET
  // Asserted at once and released through reset_sync and count_hold, a two-flop synchroniser
  // on clk_r. count_hold parks deser's count and is released the edge after the count has been
  // held at 00, so a count that the ring stopped anywhere first runs on to 00. It has no reset
  // pin, for a short clock to Q in the count's loop at the ring's top code, and takes reset_sync
  // at the first edge, so until then it may still read low from before the reset. slow_rst holds
  // every clk_half and clk_word register and is released a cycle after count_hold, at the edge
  // where the count leaves 00. That is two clk_r cycles after the last divided clock edge of the
  // parking run and two before either divided clock first rises, so those registers need no
  // synchroniser of their own. rx_digital asserts reset while en is low, so the release needs
  // the ring running.
  // slow_rst is kept low-true in its register, whose input is then a single NOR. An OR there
  // took 0.73 ns at the slow corner and missed the ring's top code.
  logic reset_sync;
  logic count_hold;
  logic slow_rst_n;
  logic slow_rst;
  logic count_parked;

  always_ff @(posedge clk_r or posedge reset)
    if (reset) begin
      reset_sync <= 1'b1;
      slow_rst_n <= 1'b0;
    end else begin
      reset_sync <= 1'b0;
      slow_rst_n <= !(reset_sync || count_hold);
    end

  assign slow_rst = !slow_rst_n;

  // count_hold drives six loads, and from the smallest flip-flop its clock to Q alone took
  // 0.86 ns of the 1.5 ns top-code period at the slow corner. It is the library's four-times
  // flip-flop in synthesis.
  logic count_hold_next;

  assign count_hold_next = reset_sync || (count_hold && !count_parked);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dfxtp_4 count_hold_flop (.CLK(clk_r), .D(count_hold_next), .Q(count_hold));
`else
  always_ff @(posedge clk_r)
    count_hold <= count_hold_next;
`endif

  // DATA PATH
  logic [39:0] group;
  logic        group_valid;
  logic [15:0] bits;
  logic [4:0]  count;
  logic [4:0]  errors;
  logic        bits_valid;

  deser u_deser (
    .clk_r,
    .count_hold,
    .slow_rst,
    .d,
    .count_parked,
    .load_pair,
    .load_word_early,
    .clk_half,
    .clk_word,
    .group,
    .group_valid
  );

  dsw u_dsw (
    .clk         (clk_word),
    .rst         (slow_rst),
    .group,
    .group_valid,
    .bits,
    .count,
    .errors,
    .valid       (bits_valid)
  );

  packer u_packer (
    .clk   (clk_word),
    .rst   (slow_rst),
    .bits,
    .count,
    .word,
    .valid
  );

  // CALIBRATION SAMPLES
  // Offset calibration votes on each sampler's decisions in the latest word of a group.
  assign last_samples = group[39:30];

  // ERROR COUNT
  // Saturating count of flagged windows. An unknown sum holds the count in simulation.
  logic [16:0] err_sum;

  assign err_sum = 17'(err_count) + 17'(errors);

  always_ff @(posedge clk_word or posedge slow_rst)
    if (slow_rst)                        err_count <= '0;
    else if (bits_valid && !err_sum[16]) err_count <= err_sum[15:0];
    else if (bits_valid && err_sum[16])  err_count <= 16'hffff;

endmodule
