// Deserialiser from ten samples a clk_r cycle to forty a clk_word cycle, sample 0 the earliest.
module deser (
  input  logic        clk_r,
  input  logic        rst,
  input  logic [9:0]  d,
  output logic        clk_word,
  output logic [39:0] group,
  output logic        group_valid
);

  // CLOCK DIVIDER AND LOAD ENABLES
  // held takes its eight 5-bit parts on eight enables, so that one flop drives five within a
  // clk_r cycle. Each enable comes from a count of its own, since copies of one register with the
  // same inputs are merged back into one by synthesis. The enables have no reset, for the faster
  // flop: clk_r runs through reset, and held ignores them until the release.
  // clk_word is high in reset and for counts 3 and 0, so it first rises three cycles after the
  // release. Its register drives nothing but the word clock's buffer.
  localparam int PARTS = 8;

  logic [1:0]       count [PARTS];
  logic [PARTS-1:0] load;

  always_ff @(posedge clk_r or posedge rst)
    if (rst) begin
      for (int k = 0; k < PARTS; k++) count[k] <= '0;
      clk_word <= 1'b1;
    end else begin
      for (int k = 0; k < PARTS; k++) count[k] <= count[k] + 2'd1;
      clk_word <= count[0][1];
    end

  always_ff @(posedge clk_r)
    for (int k = 0; k < PARTS; k++) load[k] <= (count[k] == 2'd0);

  // 10 TO 40 ON CLK_R
  // Words shift through on clk_r, and held takes four of them one clk_r cycle before clk_word
  // rises. held is then stable for a whole word cycle around that rise, however late the word
  // clock's tree brings it: the timing constraints state this handover as a multicycle path.
  // The fifth stage puts the first word after reset at the bottom of the first full group.
  logic [9:0]  shift [5];
  logic [39:0] held;

  always_ff @(posedge clk_r or posedge rst)
    if (rst) begin
      for (int k = 0; k < 5; k++) shift[k] <= '0;
      held <= '0;
    end else begin
      shift[0] <= d;
      for (int k = 1; k < 5; k++) shift[k] <= shift[k - 1];
      for (int k = 0; k < PARTS; k++)
        if (load[k]) held[5 * k +: 5] <= shift[4 - k / 2][5 * (k % 2) +: 5];
    end

  // GROUP ON CLK_WORD
  // The first edge after reset takes the held value of reset, which is marked not valid.
  logic started;

  always_ff @(posedge clk_word or posedge rst)
    if (rst) begin
      started     <= 1'b0;
      group       <= '0;
      group_valid <= 1'b0;
    end else begin
      started     <= 1'b1;
      group       <= held;
      group_valid <= started;
    end

endmodule
