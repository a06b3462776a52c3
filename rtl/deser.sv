// Deserialiser from ten samples a clk_r cycle to forty a clk_word cycle, sample 0 the earliest.
module deser (
  input  logic        clk_r,
  input  logic        rst,
  input  logic [9:0]  d,
  output logic        clk_word,
  output logic [39:0] group,
  output logic        group_valid
);

  // CLOCK DIVIDERS
  logic clk_half;

  always_ff @(posedge clk_r or posedge rst)
    if (rst) clk_half <= 1'b0;
    else     clk_half <= ~clk_half;

  // clk_word leaves reset high so that its first full group is the first four words after reset.
  always_ff @(posedge clk_half or posedge rst)
    if (rst) clk_word <= 1'b1;
    else     clk_word <= ~clk_word;

  // 10 TO 20 ON CLK_R
  // The pair loads only while clk_half is high, so it holds still at every rising edge of clk_half.
  logic [9:0]  word_early;
  logic [19:0] pair;

  always_ff @(posedge clk_r or posedge rst)
    if (rst) begin
      word_early <= '0;
      pair       <= '0;
    end else begin
      word_early <= d;
      if (clk_half) pair <= {d, word_early};
    end

  // 20 TO 40 ON CLK_HALF
  // Same scheme one level down: the quad loads only while clk_word is high.
  logic [19:0] pair_early;
  logic [39:0] quad;

  always_ff @(posedge clk_half or posedge rst)
    if (rst) begin
      pair_early <= '0;
      quad       <= '0;
    end else begin
      pair_early <= pair;
      if (clk_word) quad <= {pair, pair_early};
    end

  // GROUP ON CLK_WORD
  // The first edge after reset takes the all-zero quad of reset, which is marked not valid.
  logic started;

  always_ff @(posedge clk_word or posedge rst)
    if (rst) begin
      started     <= 1'b0;
      group       <= '0;
      group_valid <= 1'b0;
    end else begin
      started     <= 1'b1;
      group       <= quad;
      group_valid <= started;
    end

endmodule
