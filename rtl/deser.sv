// Deserialiser from ten samples a clk_r cycle to twenty at clk_r/2 and forty at clk_r/4, sample 0 the earliest.
module deser (
  input  logic        clk_r,
  input  logic        count_hold,    // count parks, held with the data path's reset
  input  logic        slow_rst,      // clk_half and clk_word registers
  input  logic [9:0]  d,
  output logic        count_parked,  // count held at 00 at the last edge
  output logic        load_pair,     // pair loads at the next edge
  output logic        load_word_early,
  output logic        clk_half,
  output logic        clk_word,
  output logic [39:0] group,
  output logic        group_valid
);

  // COUNT, DIVIDERS AND LOADS
  // Every load and both divided clocks are decoded from the one count, so a count that slips
  // takes them all with it and no two parts can fall out of step.
  // count is a Johnson count, 00 01 11 10, in which each bit takes the other or its inverse.
  // The band search runs the ring to its top code, and there the count's loop holds one gate
  // and no reset pin.
  // Neither the count nor the dividers take a reset, because en's fall asserts the data path's
  // reset at any point of a word and a set there cut clk_word's pulse short. Under count_hold
  // the count runs on along its sequence to 00 and parks there, clk_half high and clk_word low.
  // Every two-bit value is a state of the count, and an unknown one in simulation goes to 00.
  // From a parked count, count reads 01 at the first edge after the release, 11 at the second
  // and 10 at the third, where both divided clocks first rise. pair loads in the cycle before
  // each clk_half edge, and quad loads on the clk_half edge between two clk_word edges.
  // Each divider register drives nothing but its clock's buffer.
  logic [1:0] count;

  always_ff @(posedge clk_r)
    case (count)
      2'b00:   count <= count_hold ? 2'b00 : 2'b01;
      2'b01:   count <= 2'b11;
      2'b11:   count <= 2'b10;
      2'b10:   count <= 2'b00;
      default: count <= 2'b00;
    endcase

  always_ff @(posedge clk_r) begin
    clk_half     <= count[0] ~^ count[1];
    clk_word     <= count[1];
    count_parked <= count == 2'b00 && count_hold;
  end

  // The load enables are registers of their own without reset, so that each drives its loads
  // alone within a clk_r cycle. They stay low while the count is held, which also keeps
  // synthesis from merging them with clk_half and count[1], whose inputs are otherwise theirs.
  // Each takes its value from count at every edge, so it is right from the first edge after
  // the release on.
  // load_pair is as clk_half, so pair loads as clk_half falls. load_word_early is high across
  // the clk_half edge before quad loads.

  always_ff @(posedge clk_r) begin
    load_pair       <= count[0] ~^ count[1] && !count_hold;
    load_word_early <= count[0] && !count_hold;
  end

  // 10 TO 20 ON CLK_R
  // pair loads one clk_r cycle before clk_half rises and holds for the whole clk_half cycle,
  // however late the divided clock's tree brings it. The constraints state this handover as a
  // multicycle path, as they do the next. first and pair need no reset, since clk_half first
  // takes pair at the third edge after the release, when both hold words taken after it.
  logic [9:0]  first;
  logic [19:0] pair;

  always_ff @(posedge clk_r) begin
    first <= d;
    if (load_pair) pair <= {d, first};
  end

  // 20 TO 40 ON CLK_HALF
  // quad loads one clk_half cycle before clk_word rises and holds for the whole clk_word cycle.
  // word_phase takes the load enable across into clk_half, a whole clk_half cycle ahead of quad.
  logic        word_phase;
  logic [19:0] previous;
  logic [39:0] quad;

  always_ff @(posedge clk_half or posedge slow_rst)
    if (slow_rst) begin
      word_phase <= 1'b0;
      previous   <= '0;
      quad       <= '0;
    end else begin
      word_phase <= load_word_early;
      previous   <= pair;
      if (word_phase) quad <= {pair, previous};
    end

  // GROUP ON CLK_WORD
  // The first edge after reset takes quad's reset value, which is marked not valid.
  logic started;

  always_ff @(posedge clk_word or posedge slow_rst)
    if (slow_rst) begin
      started     <= 1'b0;
      group       <= '0;
      group_valid <= 1'b0;
    end else begin
      started     <= 1'b1;
      group       <= quad;
      group_valid <= started;
    end

endmodule
