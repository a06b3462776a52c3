// Packer of 0 to 16 bits a cycle into 16-bit words, first bit in word[0].
module packer (
  input  logic        clk,
  input  logic        rst,
  input  logic [15:0] bits,
  input  logic [4:0]  count,
  output logic [15:0] word,
  output logic        valid
);

  // At most 15 bits wait and at most 16 arrive, so 31 bits always hold them.
  logic [30:0] held;
  logic [4:0]  fill;
  logic [30:0] merged;
  logic [5:0]  total;

  assign merged = held | (31'(bits) << fill);
  assign total  = 6'(fill) + 6'(count);

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      held  <= '0;
      fill  <= '0;
      word  <= '0;
      valid <= 1'b0;
    end else if (total >= 6'd16) begin
      word  <= merged[15:0];
      valid <= 1'b1;
      held  <= merged >> 16;
      fill  <= 5'(total - 6'd16);
    end else begin
      valid <= 1'b0;
      held  <= merged;
      fill  <= 5'(total);
    end

endmodule
