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
  // x[0] is prev and x[5:1] are w4..w0. Result {error, bit, move[2:0]}. An unknown edge
  // pattern falls through to the last branch, so move and error stay defined in simulation
  // while samples are unknown.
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
      // any other, moved by the last edge
      default: begin
        bit_read = x[3];
        error    = 1'b1;
        if (e[4])      move = 3'd5;
        else if (e[3]) move = 3'd4;
        else           move = 3'd6;
      end
    endcase
    return {error, bit_read, move};
  endfunction

  // SLOT ENTRY
  // decision holds the five phases, 5 bits each. Result {carry out[5:0], errors[1:0],
  // count[1:0], bits[1:0]} for one carry in, the carry out one-hot and the first bit in
  // bits[0]. A second start only follows a move of 2, or of 4 from phase 0, and the window
  // after either moves by 4 or more, so a slot never holds a third start.
  function automatic logic [11:0] entry(input logic [24:0] decision, input logic [2:0] carry);
    logic [4:0] first;
    logic [4:0] second;
    logic [3:0] next_first;
    logic [3:0] next_second;
    logic [1:0] slot_bits;
    logic [1:0] slot_count;
    logic [1:0] slot_errors;
    if (carry == NONE) return {6'b000001, 6'd0};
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
    return {6'd1 << (next_second - 4'd5), slot_errors, slot_count, slot_bits};
  endfunction

  // PAIR ENTRY
  // decision holds both slots' phases, the earlier slot's lowest. Result {carry out[5:0],
  // later result, earlier result} for one carry in, the earlier slot's carry out picking the
  // later slot's entry.
  function automatic logic [17:0] pair_entry(input logic [49:0] decision, input logic [2:0] carry);
    logic [11:0] early;
    logic [11:0] late;
    early = entry(decision[24:0], carry);
    late  = '0;
    for (int start = 0; start < 6; start++)
      late = late | (entry(decision[49:25], 3'(start)) & {12{early[6 + start]}});
    return {late, early[5:0]};
  endfunction

  // CARRY CHECK
  // A one-hot carry has six legal values, phase 0 to 4 or none. An unknown one is not legal.
  function automatic logic legal(input logic [5:0] carry);
    case (carry)
      6'b000001, 6'b000010, 6'b000100, 6'b001000, 6'b010000, 6'b100000: return 1'b1;
      default:                                                          return 1'b0;
    endcase
  endfunction

  // SLOT CHECK
  // A count of 3, or an unknown one in simulation, empties the slot
  function automatic logic [5:0] checked(input logic [5:0] result);
    if (result[3:2] != 2'd3) return {result[5:2], result[1] & result[3], result[0] & |result[3:2]};
    return '0;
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

  // EARLY CARRY TABLE
  // early_q is the one register that the slow corner adds. Worked out from current, the
  // first pair's table comes so late that the four selects after it do not fit a cycle at ss
  // with the 5 % derate. early_q holds, for each carry into slot 0, the carry into pair 2,
  // slots 0 to 3 composed a cycle ahead from the group at the input, 3 bits each (phase 0 to
  // 4, or 5 for none). The loop then holds three selects. Pair 3 reads the next group, so it
  // could not be worked out early.
  logic [24:0] x_next;
  logic [17:0] early_d;
  logic [17:0] early_q;

  assign x_next = {group[23:0], current[39]};

  for (genvar pair = 0; pair < 2; pair++) begin : g_early
    logic [49:0] decision;
    logic [35:0] carry_out;
    for (genvar phase = 0; phase < 10; phase++) begin : g_phase
      assign decision[5 * phase +: 5] = decide(x_next[10 * pair + phase +: 6]);
    end
    for (genvar carry = 0; carry < 6; carry++) begin : g_carry
      logic [17:0] ahead;
      assign ahead = pair_entry(decision, 3'(carry));
      assign carry_out[6 * carry +: 6] = ahead[17:12];
    end
  end

  for (genvar carry = 0; carry < 6; carry++) begin : g_early_quad
    logic [5:0] middle;
    logic [5:0] last;
    assign middle = g_early[0].carry_out[6 * carry +: 6];
    always_comb begin
      last = '0;
      for (int start = 0; start < 6; start++)
        last = last | (g_early[1].carry_out[6 * start +: 6] & {6{middle[start]}});
    end
    assign early_d[3 * carry +: 3] = {|last[5:4], |last[3:2], last[1] | last[3] | last[5]};
  end

  always_ff @(posedge clk or posedge rst)
    if (rst) early_q <= '0;
    else     early_q <= early_d;

  // PAIR TABLES
  // x[t + 1] is sample t of the current group. A slot result is {errors[1:0], count[1:0],
  // bits[1:0]}, first bit in bits[0].
  logic [44:0]  x;
  logic [431:0] pair_table;

  assign x = {group[3:0], current, last_before};

  for (genvar pair = 0; pair < 4; pair++) begin : g_pair
    logic [49:0] decision;
    for (genvar phase = 0; phase < 10; phase++) begin : g_phase
      assign decision[5 * phase +: 5] = decide(x[10 * pair + phase +: 6]);
    end
    for (genvar carry = 0; carry < 6; carry++) begin : g_carry
      assign pair_table[108 * pair + 18 * carry +: 18] = pair_entry(decision, 3'(carry));
    end
  end

  // CARRY CHAIN
  // One select a pair, the one-hot carry into a pair picking its entry. The carry into pair 2
  // comes from early_q, so the loop passes three selects, and pairs 0 and 1 only pick their
  // results.
  logic [5:0]  carry_q;
  logic [5:0]  carry_ahead;
  logic [47:0] results_d;

  always_comb begin
    carry_ahead = '0;
    for (int start = 0; start < 6; start++)
      carry_ahead = carry_ahead | ((6'd1 << early_q[3 * start +: 3]) & {6{carry_q[start]}});
  end

  for (genvar pair = 0; pair < 4; pair++) begin : g_chain
    logic [5:0]  carry_in;
    logic [5:0]  carry_out;
    logic [11:0] result;
    if (pair == 0) begin : g_first
      assign carry_in = carry_q;
    end else if (pair == 2) begin : g_ahead
      assign carry_in = carry_ahead;
    end else begin : g_later
      assign carry_in = g_chain[pair - 1].carry_out;
    end
    always_comb begin
      carry_out = '0;
      result    = '0;
      for (int start = 0; start < 6; start++) begin
        carry_out = carry_out | (pair_table[108 * pair + 18 * start + 12 +: 6] & {6{carry_in[start]}});
        result    = result | (pair_table[108 * pair + 18 * start +: 12] & {12{carry_in[start]}});
      end
    end
    assign results_d[12 * pair +: 12] = result;
  end

  // CARRY AND RESULTS
  // The check reads carry_q beside the chain, where it adds one gate to the loop rather than
  // three. A group read with an illegal or unknown carry gives no bits, and the next starts
  // at phase 0 of slot 0. So does a group after one that was not valid, which makes the first
  // window after reset start at phase 0 of slot 0 of the first valid group.
  logic        take;
  logic [47:0] results_q;
  logic        results_valid;

  assign take = current_valid && legal(carry_q);

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      carry_q       <= 6'b000001;
      results_q     <= '0;
      results_valid <= 1'b0;
    end else begin
      carry_q       <= take ? g_chain[3].carry_out : 6'b000001;
      results_valid <= current_valid;
      results_q     <= take ? results_d : '0;
    end

  // PACK
  // One stage from results_q to the outputs. Checked slot by slot, a group holds at most 16
  // bits and none past its count, and the packer never takes an unknown count. With bits
  // above each count zero, merging is an OR of the later part shifted by the earlier count.
  // The outputs stay registered: the pack and the packer's merge in one cycle leave too
  // little slack at ss for the clock tree and the routed wires.
  logic [47:0] slots;
  logic [15:0] quad_bits;
  logic [7:0]  quad_count;
  logic [7:0]  quad_errors;

  for (genvar slot = 0; slot < 8; slot++) begin : g_check
    assign slots[6 * slot +: 6] = checked(results_q[6 * slot +: 6]);
  end

  for (genvar quad = 0; quad < 2; quad++) begin : g_pack
    logic [3:0] pair_bits [2];
    logic [2:0] pair_count [2];
    logic [2:0] pair_errors [2];
    for (genvar pair = 0; pair < 2; pair++) begin : g_pair
      logic [5:0] early;
      logic [5:0] late;
      assign early = slots[6 * (4 * quad + 2 * pair) +: 6];
      assign late  = slots[6 * (4 * quad + 2 * pair + 1) +: 6];
      assign pair_bits[pair]   = 4'(early[1:0]) | (4'(late[1:0]) << early[3:2]);
      assign pair_count[pair]  = 3'(early[3:2]) + 3'(late[3:2]);
      assign pair_errors[pair] = 3'(early[5:4]) + 3'(late[5:4]);
    end
    assign quad_bits[8 * quad +: 8]   = 8'(pair_bits[0]) | (8'(pair_bits[1]) << pair_count[0]);
    assign quad_count[4 * quad +: 4]  = 4'(pair_count[0]) + 4'(pair_count[1]);
    assign quad_errors[4 * quad +: 4] = 4'(pair_errors[0]) + 4'(pair_errors[1]);
  end

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      bits   <= '0;
      count  <= '0;
      errors <= '0;
      valid  <= 1'b0;
    end else begin
      bits   <= 16'(quad_bits[7:0]) | (16'(quad_bits[15:8]) << quad_count[3:0]);
      count  <= 5'(quad_count[3:0]) + 5'(quad_count[7:4]);
      errors <= 5'(quad_errors[3:0]) + 5'(quad_errors[7:4]);
      valid  <= results_valid;
    end

endmodule
