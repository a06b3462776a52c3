// Dynamic sampling window over forty samples a clk_word cycle, up to sixteen bits out.
module dsw (
  input  logic        clk,
  input  logic        rst,
  input  logic [39:0] group,
  input  logic        group_valid,
  output logic [15:0] bits,
  output logic [4:0]  count,
  output logic [4:0]  errors,
  output logic        valid
);

  // Carry from slot to slot: phase 0 to 4 of the first start in the next slot, or none
  localparam logic [2:0] NONE = 3'd5;

  // WINDOW RULE
  // x[0] is prev and x[5:1] are w4..w0. Result {error, bit, move[2:0]}.
  function automatic logic [4:0] decide(input logic [5:0] x);
    logic [4:0] e;
    logic       bit_read;
    logic       error;
    logic [2:0] move;
    e     = x[4:0] ^ x[5:1];
    error = 1'b0;
    case (e)
      // none, e0 only
      5'b00000, 5'b00001: begin bit_read = x[3]; move = 3'd5; end
      // e1 only
      5'b00010:           begin bit_read = x[4]; move = 3'd6; end
      // e4 only, e0 and e4 only
      5'b10000, 5'b10001: begin bit_read = x[2]; move = 3'd4; end
      // e0 and e2 only
      5'b00101:           begin bit_read = x[2]; move = 3'd2; error = 1'b1; end
      // any other, moved onto the last edge
      default: begin
        bit_read = x[3];
        error    = 1'b1;
        move     = (e[4] | e[3]) ? 3'd4 : 3'd6;
      end
    endcase
    return {error, bit_read, move};
  endfunction

  // SLOT TABLE ENTRY
  // decision holds the five phases, 5 bits each. Result {carry out[2:0], errors[1:0],
  // count[1:0], bits[1:0]}, first bit in bits[0]. A second start only follows a move of 2,
  // or of 4 from phase 0, and the window after either moves by 4 or more, so a slot never
  // holds a third start.
  function automatic logic [8:0] entry(input logic [24:0] decision, input logic [2:0] carry);
    logic [4:0] first;
    logic [4:0] second;
    logic [3:0] next_first;
    logic [3:0] next_second;
    logic [1:0] slot_bits;
    logic [1:0] slot_count;
    logic [1:0] slot_errors;
    if (carry == NONE) return 9'd0;
    first       = decision[5 * carry +: 5];
    next_first  = {1'b0, carry} + {1'b0, first[2:0]};
    slot_bits   = {1'b0, first[3]};
    slot_errors = {1'b0, first[4]};
    slot_count  = 2'd1;
    next_second = next_first;
    if (next_first < 4'd5) begin
      second       = decision[5 * next_first[2:0] +: 5];
      slot_bits[1] = second[3];
      slot_errors  = slot_errors + {1'b0, second[4]};
      slot_count   = 2'd2;
      next_second  = next_first + {1'b0, second[2:0]};
    end
    // next_second is 5 to 10, and 10 is a start at phase 0 of the slot after next
    return {3'(next_second - 4'd5), slot_errors, slot_count, slot_bits};
  endfunction

  // 6:1 SELECT
  function automatic logic [2:0] next_of(input logic [17:0] next_table, input logic [2:0] carry);
    return next_table[3 * carry +: 3];
  endfunction

  function automatic logic [5:0] result_of(input logic [35:0] result_table, input logic [2:0] carry);
    return result_table[6 * carry +: 6];
  endfunction

  // LOOKAHEAD
  // Slot 7 reads up to four samples of the next group, slot 0 the last sample of the one before.
  logic [39:0] current;
  logic        current_valid;
  logic        last_before;

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      current       <= '0;
      current_valid <= 1'b0;
      last_before   <= 1'b0;
    end else begin
      current       <= group;
      current_valid <= group_valid;
      last_before   <= current[39];
    end

  // STAGE 1: DECISIONS FOR EVERY START PHASE
  // x[t + 1] is sample t of the current group. Tables are flat, 6 bits of result and
  // 3 bits of carry out for each carry in.
  logic [44:0]  x;
  logic [287:0] result_d;
  logic [143:0] slot_next_d;
  logic [71:0]  even_next_d;
  logic [71:0]  pair_next_d;

  assign x = {group[3:0], current, last_before};

  for (genvar slot = 0; slot < 8; slot++) begin : g_slot
    logic [24:0] decision;
    for (genvar phase = 0; phase < 5; phase++) begin : g_phase
      assign decision[5 * phase +: 5] = decide(x[5 * slot + phase +: 6]);
    end
    for (genvar carry = 0; carry < 6; carry++) begin : g_carry
      logic [8:0] slot_entry;
      assign slot_entry                                 = entry(decision, 3'(carry));
      assign result_d[36 * slot + 6 * carry +: 6]       = slot_entry[5:0];
      assign slot_next_d[18 * slot + 3 * carry +: 3]    = slot_entry[8:6];
    end
  end

  // Slots composed in pairs
  for (genvar pair = 0; pair < 4; pair++) begin : g_pair
    assign even_next_d[18 * pair +: 18] = slot_next_d[36 * pair +: 18];
    for (genvar carry = 0; carry < 6; carry++) begin : g_carry
      assign pair_next_d[18 * pair + 3 * carry +: 3] =
        next_of(slot_next_d[36 * pair + 18 +: 18], slot_next_d[36 * pair + 3 * carry +: 3]);
    end
  end

  logic [287:0] result_q;
  logic [71:0]  even_next_q;
  logic [71:0]  pair_next_q;
  logic         stage1_valid;

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      result_q     <= '0;
      even_next_q  <= '0;
      pair_next_q  <= '0;
      stage1_valid <= 1'b0;
    end else begin
      result_q     <= result_d;
      even_next_q  <= even_next_d;
      pair_next_q  <= pair_next_d;
      stage1_valid <= current_valid;
    end

  // STAGE 2: CARRY CHAIN
  // The loop from carry_q back to carry_q passes four 6:1 selects, one a pair.
  logic [2:0]  carry_q;
  logic [23:0] carry_in;
  logic [2:0]  carry_d;

  assign carry_in[2:0] = carry_q;
  for (genvar pair = 0; pair < 4; pair++) begin : g_chain
    assign carry_in[6 * pair + 3 +: 3] =
      next_of(even_next_q[18 * pair +: 18], carry_in[6 * pair +: 3]);
    if (pair < 3) begin : g_next
      assign carry_in[6 * pair + 6 +: 3] =
        next_of(pair_next_q[18 * pair +: 18], carry_in[6 * pair +: 3]);
    end
  end
  assign carry_d = next_of(pair_next_q[54 +: 18], carry_in[18 +: 3]);

  // Bits of each slot packed in slot order
  logic [47:0] chosen;
  logic [15:0] bits_d;
  logic [4:0]  count_d;
  logic [4:0]  errors_d;

  for (genvar slot = 0; slot < 8; slot++) begin : g_choose
    assign chosen[6 * slot +: 6] = result_of(result_q[36 * slot +: 36], carry_in[3 * slot +: 3]);
  end

  always_comb begin
    bits_d   = '0;
    count_d  = '0;
    errors_d = '0;
    for (int slot = 0; slot < 8; slot++) begin
      bits_d   = bits_d | (16'(chosen[6 * slot +: 2]) << count_d);
      count_d  = count_d + 5'(chosen[6 * slot + 2 +: 2]);
      errors_d = errors_d + 5'(chosen[6 * slot + 4 +: 2]);
    end
  end

  // The first window after reset starts at phase 0 of slot 0 of the first valid group.
  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      carry_q <= 3'd0;
      bits    <= '0;
      count   <= '0;
      errors  <= '0;
      valid   <= 1'b0;
    end else begin
      valid <= stage1_valid;
      if (stage1_valid) begin
        carry_q <= carry_d;
        bits    <= bits_d;
        count   <= count_d;
        errors  <= errors_d;
      end else begin
        bits    <= '0;
        count   <= '0;
        errors  <= '0;
      end
    end

endmodule
