// Data path from retimed samples to 16-bit words: deser, dynamic sampling window, packer.
module rx_digital_path (
  input  logic        clk_r,
  input  logic        reset,
  input  logic [9:0]  d,
  output logic        clk_word,
  output logic [15:0] word,
  output logic        valid,
  output logic [15:0] err_count,
  output logic [9:0]  last_samples    // latest sample word of the group, on clk_word
);

  // RESET
  // Asserted at once. rst, released on the second rising edge of clk_r, holds deser's count and
  // both dividers, so clk_half and clk_word first rise three clk_r cycles after it. slow_rst
  // holds every clk_half and clk_word register and is released a cycle later, still two clk_r
  // cycles before either divided clock rises, so those registers need no synchroniser of their
  // own. The split keeps the dividers' reset off the wide net. rx_digital asserts reset while en
  // is low, so the release needs the ring running.
  logic [1:0] reset_sync;
  logic       rst;
  logic       slow_rst;

  always_ff @(posedge clk_r or posedge reset)
    if (reset) begin
      reset_sync <= 2'b11;
      slow_rst   <= 1'b1;
    end else begin
      reset_sync <= {reset_sync[0], 1'b0};
      slow_rst   <= reset_sync[1];
    end

  assign rst = reset_sync[1];

  // deser's count takes its reset synchronously from a second copy of the first stage, released
  // at the same edge as rst. The data path's reset is released only while the ring stands still,
  // since the ring starts after en, so the first stage never sees the release near an edge and
  // the two copies cannot part.
  logic count_hold;

  always_ff @(posedge clk_r)
    count_hold <= reset_sync[0];

  // DATA PATH
  logic        clk_half;
  logic [39:0] group;
  logic        group_valid;
  logic [15:0] bits;
  logic [4:0]  count;
  logic [4:0]  errors;
  logic        bits_valid;

  deser u_deser (
    .clk_r,
    .rst,
    .count_hold,
    .slow_rst,
    .d,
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
