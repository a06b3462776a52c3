// Packer of 0 to 16 bits a cycle into 16-bit words, first bit in word[0].
module packer (
  input  logic        clk,
  input  logic        rst,
  input  logic [15:0] bits,
  input  logic [4:0]  count,
  output logic [15:0] word,
  output logic        valid
);

  // At most 15 bits wait and at most 16 arrive, so the merge takes 31 bits, of which 15 are
  // held. Bits above the count come in as zero, so the held bits above fill stay zero. A
  // total of 16 or more fills a word, and what is left is total - 16, its low four bits.
  logic [14:0] held;
  logic [3:0]  fill;
  logic [30:0] merged;
  logic [4:0]  total;

  assign merged = 31'(held) | (31'(bits) << fill);
  assign total  = 5'(fill) + count;

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      held  <= '0;
      fill  <= '0;
      word  <= '0;
      valid <= 1'b0;
    end else if (total[4]) begin
      word  <= merged[15:0];
      valid <= 1'b1;
      held  <= merged[30:16];
      fill  <= total[3:0];
    end else begin
      valid <= 1'b0;
      held  <= merged[14:0];
      fill  <= total[3:0];
    end

endmodule
