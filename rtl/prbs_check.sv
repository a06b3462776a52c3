// Self-synchronising PRBS7 and PRBS31 checker with a saturating error count.
module prbs_check (
  input  logic        clk,          // clk_word
  input  logic        rst,
  input  logic        enable,
  input  logic        select,       // 0 PRBS7 (x^7 + x^6 + 1), 1 PRBS31 (x^31 + x^28 + 1)
  input  logic [15:0] word,         // first bit in word[0]
  input  logic        valid,
  output logic [15:0] error_count
);

  // The history holds the last 31 bits received, newest in bit 0. Each received bit is checked
  // against the taps of the bits before it, so an isolated bit error counts three times.
  logic [30:0] history;
  logic [5:0]  filled;               // bits received since enable, up to 31
  logic [4:0]  errors;
  logic [30:0] history_next;
  logic [5:0]  filled_next;

  always_comb begin
    logic expected;
    history_next = history;
    filled_next  = filled;
    errors       = '0;
    for (int i = 0; i < 16; i++) begin
      expected = select ? (history_next[27] ^ history_next[30]) : (history_next[5] ^ history_next[6]);
      if (filled_next >= (select ? 6'd31 : 6'd7) && word[i] != expected) errors = errors + 5'd1;
      history_next = {history_next[29:0], word[i]};
      if (filled_next != 6'd31) filled_next = filled_next + 6'd1;
    end
  end

  logic [16:0] error_sum;

  assign error_sum = 17'(error_count) + 17'(errors);

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      history     <= '0;
      filled      <= '0;
      error_count <= '0;
    end else if (!enable) begin
      filled      <= '0;
      error_count <= '0;
    end else if (valid) begin
      history     <= history_next;
      filled      <= filled_next;
      error_count <= error_sum[16] ? 16'hffff : error_sum[15:0];
    end

endmodule
