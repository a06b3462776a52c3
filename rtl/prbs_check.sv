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

  // RECEIVED STREAM
  // Bit n + 31 is the n-th bit of the word, so the history takes bits 30 down to 0, oldest at 0
  logic [46:0] stream;

  always_comb begin
    for (int k = 0; k < 31; k++) stream[30 - k] = history[k];
    stream[46:31] = word;
  end

  // CHECK
  // Every bit is checked at once against taps 28 and 31 (or 6 and 7) bits back. A bit counts once
  // as many bits came before it since enable as the longer tap reaches.
  logic [15:0] counted;
  logic [6:0]  threshold;

  assign threshold = select ? 7'd31 : 7'd7;

  always_comb
    for (int i = 0; i < 16; i++)
      counted[i] = (word[i] != (select ? (stream[i + 3] ^ stream[i]) : (stream[i + 25] ^ stream[i + 24])))
                   && (7'(filled) + 7'(i) >= threshold);

  // Popcount as a tree of adders, not a chain of sixteen, on the registered checks
  logic [15:0] checked;
  logic [1:0]  pairs [8];
  logic [2:0]  quads [4];
  logic [3:0]  octets [2];
  logic [4:0]  errors;

  always_comb begin
    for (int i = 0; i < 8; i++) pairs[i] = 2'(checked[2 * i]) + 2'(checked[2 * i + 1]);
    for (int i = 0; i < 4; i++) quads[i] = 3'(pairs[2 * i]) + 3'(pairs[2 * i + 1]);
    for (int i = 0; i < 2; i++) octets[i] = 4'(quads[2 * i]) + 4'(quads[2 * i + 1]);
    errors = 5'(octets[0]) + 5'(octets[1]);
  end

  logic [30:0] history_next;
  logic [5:0]  filled_next;

  always_comb for (int k = 0; k < 31; k++) history_next[k] = stream[46 - k];
  assign filled_next = (filled > 6'd15) ? 6'd31 : filled + 6'd16;

  // COUNT
  // The checks, their popcount and the saturating add each have a cycle of their own. A change
  // of select restarts the check, since enable and select cross as separate bits and a word
  // checked on the other polynomial's taps would leave its errors in the count.
  logic [4:0]  pending;
  logic [16:0] error_sum;
  logic        selected;

  assign error_sum = 17'(error_count) + 17'(pending);

  // CLOCK GATE
  // While disabled the checker clocks only to clear and to follow select. The gate opens on the
  // edge after enable arrives, so the first word after it goes unchecked.
  logic clock_on;
  logic check_clk;

  always_ff @(posedge clk or posedge rst)
    if (rst) clock_on <= 1'b0;
    else     clock_on <= enable || select != selected;

  clock_gate u_gate (.clk, .enable(clock_on), .gated(check_clk));

  always_ff @(posedge check_clk or posedge rst)
    if (rst) begin
      history     <= '0;
      filled      <= '0;
      checked     <= '0;
      pending     <= '0;
      error_count <= '0;
      selected    <= 1'b0;
    end else if (!enable || select != selected) begin
      filled      <= '0;
      checked     <= '0;
      pending     <= '0;
      error_count <= '0;
      selected    <= select;
    end else begin
      checked     <= valid ? counted : 16'd0;
      pending     <= errors;
      error_count <= error_sum[16] ? 16'hffff : error_sum[15:0];
      if (valid) begin
        history <= history_next;
        filled  <= filled_next;
      end
    end

endmodule
