// Data path of a second lane on the first lane's divided clocks: deser, dynamic sampling window, packer.
module follower_path (
  input  logic        clk_r,
  input  logic        clk_half,
  input  logic        clk_word,
  input  logic        rst,              // asserted at once, released on clk_word
  input  logic        lead_load_pair,
  input  logic        load_word_early,
  input  logic [9:0]  d,
  output logic [15:0] word,
  output logic        valid,
  output logic [15:0] err_count,
  output logic [9:0]  last_samples      // latest sample word of the group, on clk_word
);

  // DATA PATH
  logic [39:0] group;
  logic        group_valid;
  logic [15:0] bits;
  logic [4:0]  count;
  logic [4:0]  errors;
  logic        bits_valid;

  follower_deser u_deser (
    .clk_r,
    .clk_half,
    .clk_word,
    .rst,
    .lead_load_pair,
    .load_word_early,
    .d,
    .group,
    .group_valid
  );

  dsw u_dsw (
    .clk         (clk_word),
    .rst,
    .group,
    .group_valid,
    .bits,
    .count,
    .errors,
    .valid       (bits_valid)
  );

  packer u_packer (
    .clk   (clk_word),
    .rst,
    .bits,
    .count,
    .word,
    .valid
  );

  assign last_samples = group[39:30];

  // ERROR COUNT
  logic [16:0] err_sum;

  assign err_sum = 17'(err_count) + 17'(errors);

  always_ff @(posedge clk_word or posedge rst)
    if (rst)                             err_count <= '0;
    else if (bits_valid && !err_sum[16]) err_count <= err_sum[15:0];
    else if (bits_valid && err_sum[16])  err_count <= 16'hffff;

endmodule
