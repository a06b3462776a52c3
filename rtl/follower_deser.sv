// Deserialiser of a second lane on the divided clocks and load enables of the first lane's deser.
module follower_deser (
  input  logic        clk_r,
  input  logic        clk_half,
  input  logic        clk_word,
  input  logic        rst,              // clk_word registers, released on clk_word
  input  logic        lead_load_pair,   // the first lane's pair load enable
  input  logic        load_word_early,  // the first lane's, high across the clk_half edge before quad loads
  input  logic [9:0]  d,
  output logic [39:0] group,
  output logic        group_valid
);

  // 10 TO 20 ON CLK_R
  // The first lane's load_pair steps 1 0 1 0 while its count runs, so its inverse a cycle late
  // is its own value. A register of our own keeps the first lane's enable to its own loads at
  // the ring's top code. It is wrong while that count is parked, when this lane is held in
  // reset and clk_half does not take pair.
  logic        load_pair;
  logic [9:0]  first;
  logic [19:0] pair;

  always_ff @(posedge clk_r) begin
    load_pair <= !lead_load_pair;
    first     <= d;
    if (load_pair) pair <= {d, first};
  end

  // 20 TO 40 ON CLK_HALF
  // These registers hold nothing beyond a word, so they take no reset. A reset released on
  // clk_word has one clk_half cycle to reach them, and missed it by about 1 ns after global
  // route. The first group marked valid after the release is taken two words later, when quad
  // holds samples taken after it.
  logic        word_phase;
  logic [19:0] previous;
  logic [39:0] quad;

  always_ff @(posedge clk_half) begin
    word_phase <= load_word_early;
    previous   <= pair;
    if (word_phase) quad <= {pair, previous};
  end

  // GROUP ON CLK_WORD
  // The first edge after reset takes quad's reset value, which is marked not valid.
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
