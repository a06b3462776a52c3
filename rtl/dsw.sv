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

  // CARRY CHECK
  // A one-hot carry has six legal values, phase 0 to 4 or none. Any other value, or an
  // unknown one in simulation, restarts at phase 0.
  function automatic logic [5:0] legal(input logic [5:0] carry);
    case (carry)
      6'b000001, 6'b000010, 6'b000100, 6'b001000, 6'b010000, 6'b100000: return carry;
      default:                                                          return 6'b000001;
    endcase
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

  // SLOT TABLES
  // x[t + 1] is sample t of the current group. Each slot has a 9-bit entry for each of the
  // six carries in, joined into pairs in stage 1 below.
  logic [44:0]  x;
  logic [431:0] slot_d;

  assign x = {group[3:0], current, last_before};

  for (genvar slot = 0; slot < 8; slot++) begin : g_slot
    logic [24:0] decision;
    for (genvar phase = 0; phase < 5; phase++) begin : g_phase
      assign decision[5 * phase +: 5] = decide(x[5 * slot + phase +: 6]);
    end
    for (genvar carry = 0; carry < 6; carry++) begin : g_carry
      assign slot_d[54 * slot + 9 * carry +: 9] = entry(decision, 3'(carry));
    end
  end

  // STAGES 1 TO 3: PAIRS, QUADS, WHOLE GROUP
  // Each join of neighbouring tables is one 6:1 select, indexed by the earlier part's carry
  // out. A record is {carry out, slot results}, the earliest slot's result lowest and 6 bits
  // a slot. The whole group's carry out is one-hot for the loop.
  logic [359:0] pair_d;
  logic [359:0] pair_q;
  logic         pair_valid;
  logic [323:0] quad_d;
  logic [323:0] quad_q;
  logic         quad_valid;
  logic [323:0] group_d;
  logic [323:0] group_q;
  logic         group_table_valid;

  for (genvar pair = 0; pair < 4; pair++) begin : g_pair_table
    for (genvar carry = 0; carry < 6; carry++) begin : g_carry
      logic [8:0] early;
      assign early = slot_d[54 * (2 * pair) + 9 * carry +: 9];
      assign pair_d[90 * pair + 15 * carry +: 15] =
        {slot_d[54 * (2 * pair + 1) + 9 * early[8:6] +: 9], early[5:0]};
    end
  end

  for (genvar quad = 0; quad < 2; quad++) begin : g_quad_table
    for (genvar carry = 0; carry < 6; carry++) begin : g_carry
      logic [14:0] early;
      assign early = pair_q[90 * (2 * quad) + 15 * carry +: 15];
      assign quad_d[162 * quad + 27 * carry +: 27] =
        {pair_q[90 * (2 * quad + 1) + 15 * early[14:12] +: 15], early[11:0]};
    end
  end

  for (genvar carry = 0; carry < 6; carry++) begin : g_group_table
    logic [26:0] early;
    logic [26:0] late;
    assign early = quad_q[27 * carry +: 27];
    assign late  = quad_q[162 + 27 * early[26:24] +: 27];
    assign group_d[54 * carry +: 54] = {6'(1) << late[26:24], late[23:0], early[23:0]};
  end

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      pair_q            <= '0;
      pair_valid        <= 1'b0;
      quad_q            <= '0;
      quad_valid        <= 1'b0;
      group_q           <= '0;
      group_table_valid <= 1'b0;
    end else begin
      pair_q            <= pair_d;
      pair_valid        <= current_valid;
      quad_q            <= quad_d;
      quad_valid        <= pair_valid;
      group_q           <= group_d;
      group_table_valid <= quad_valid;
    end

  // STAGE 4: CARRY LOOP
  // The carry is one-hot, so the loop from carry_q back to carry_q is one AND-OR of six.
  // The check sits before the register: carry_q only ever holds a legal value, and an
  // unknown or illegal next carry restarts at phase 0. The first window after reset starts
  // at phase 0 of slot 0 of the first valid group.
  logic [5:0]  carry_q;
  logic [5:0]  carry_d;
  logic [47:0] results_d;
  logic [47:0] results_q;
  logic        results_valid;

  always_comb begin
    carry_d   = '0;
    results_d = '0;
    for (int start = 0; start < 6; start++) begin
      carry_d   = carry_d | (group_q[54 * start + 48 +: 6] & {6{carry_q[start]}});
      results_d = results_d | (group_q[54 * start +: 48] & {48{carry_q[start]}});
    end
  end

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      carry_q       <= 6'b000001;
      results_q     <= '0;
      results_valid <= 1'b0;
    end else begin
      carry_q       <= legal(group_table_valid ? carry_d : carry_q);
      results_valid <= group_table_valid;
      results_q     <= group_table_valid ? results_d : '0;
    end

  // STAGE 5: PACK PAIRS AND QUADS
  // Slot result {errors[1:0], count[1:0], bits[1:0]}. Bits above a slot's count are zero,
  // so merging is an OR of the later part shifted by the earlier count.
  logic [15:0] quad_bits_d;
  logic [7:0]  quad_count_d;
  logic [7:0]  quad_errors_d;
  logic [15:0] quad_bits_q;
  logic [7:0]  quad_count_q;
  logic [7:0]  quad_errors_q;
  logic        packed_valid;

  for (genvar quad = 0; quad < 2; quad++) begin : g_pack
    logic [3:0] pair_bits [2];
    logic [2:0] pair_count [2];
    logic [2:0] pair_errors [2];
    for (genvar pair = 0; pair < 2; pair++) begin : g_pair
      logic [5:0] early;
      logic [5:0] late;
      assign early = results_q[6 * (4 * quad + 2 * pair) +: 6];
      assign late  = results_q[6 * (4 * quad + 2 * pair + 1) +: 6];
      assign pair_bits[pair]   = 4'(early[1:0]) | (4'(late[1:0]) << early[3:2]);
      assign pair_count[pair]  = 3'(early[3:2]) + 3'(late[3:2]);
      assign pair_errors[pair] = 3'(early[5:4]) + 3'(late[5:4]);
    end
    assign quad_bits_d[8 * quad +: 8]   = 8'(pair_bits[0]) | (8'(pair_bits[1]) << pair_count[0]);
    assign quad_count_d[4 * quad +: 4]  = 4'(pair_count[0]) + 4'(pair_count[1]);
    assign quad_errors_d[4 * quad +: 4] = 4'(pair_errors[0]) + 4'(pair_errors[1]);
  end

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      quad_bits_q   <= '0;
      quad_count_q  <= '0;
      quad_errors_q <= '0;
      packed_valid  <= 1'b0;
    end else begin
      quad_bits_q   <= quad_bits_d;
      quad_count_q  <= quad_count_d;
      quad_errors_q <= quad_errors_d;
      packed_valid  <= results_valid;
    end

  // STAGE 6: PACK THE GROUP
  // A group never holds more than 16 bits. A count that is not below 17, which includes an
  // unknown one in simulation, gives an empty group, so that the packer never takes an
  // unknown count or bits past the count.
  logic [4:0] group_count;

  assign group_count = 5'(quad_count_q[3:0]) + 5'(quad_count_q[7:4]);

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      bits   <= '0;
      count  <= '0;
      errors <= '0;
      valid  <= 1'b0;
    end else begin
      valid <= packed_valid;
      if (group_count < 5'd17) begin
        bits   <= 16'(quad_bits_q[7:0]) | (16'(quad_bits_q[15:8]) << quad_count_q[3:0]);
        count  <= group_count;
        errors <= 5'(quad_errors_q[3:0]) + 5'(quad_errors_q[7:4]);
      end else begin
        bits   <= '0;
        count  <= '0;
        errors <= '0;
      end
    end

endmodule
