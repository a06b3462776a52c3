// Offset calibration: binary search of each sampler's trim on the majority of its own decisions.
module offset_cal #(
  parameter int SETTLE_CYCLES = 4
) (
  input  logic        clk,          // clk_word
  input  logic        rst,
  input  logic        cal_en,       // synchronised, rises well before start
  input  logic        start,        // level, held high until done is taken
  input  logic [9:0]  decision,     // each sampler's latest decision, registered on clk
  output logic [59:0] trim,
  output logic        done,
  output logic [9:0]  cal_fail,
  output logic        active        // the search's clock runs on the next edge
);

  localparam logic [5:0] MID_CODE = 6'd32;
  localparam int         VOTES    = 16;

  localparam logic [1:0] IDLE   = 2'd0;
  localparam logic [1:0] SETTLE = 2'd1;
  localparam logic [1:0] VOTE   = 2'd2;
  localparam logic [1:0] FINISH = 2'd3;

  logic [1:0] state;
  logic [4:0] cycles;
  logic [2:0] step;                  // 5 to 0 for the trim bits, 7 for the final check
  logic [4:0] ones [10];
  logic [5:0] code [10];

  // CLOCK GATE
  // The search clocks from cal_en until done has been taken and cleared, and is still in run.
  // cal_en leads start by the CTLE's settling time, so the gate is open on the first edge that
  // sees start.
  logic search_clk;

  always_ff @(posedge clk or posedge rst)
    if (rst) active <= 1'b0;
    else     active <= cal_en || start || done || state != IDLE;

  clock_gate u_gate (.clk, .enable(active), .gated(search_clk));

  // SEARCH
  always_ff @(posedge search_clk or posedge rst)
    if (rst) begin
      state    <= IDLE;
      cycles   <= '0;
      step     <= 3'd5;
      done     <= 1'b0;
      cal_fail <= '0;
      for (int k = 0; k < 10; k++) begin
        ones[k] <= '0;
        code[k] <= MID_CODE;
      end
    end else case (state)

      IDLE:
        if (!start) done <= 1'b0;
        else if (!done) begin
          state    <= SETTLE;
          cycles   <= 5'(SETTLE_CYCLES - 1);
          step     <= 3'd5;
          cal_fail <= '0;
          for (int k = 0; k < 10; k++) code[k] <= MID_CODE;
        end

      SETTLE:
        if (cycles != '0) cycles <= cycles - 5'd1;
        else begin
          state  <= VOTE;
          cycles <= 5'(VOTES - 1);
          for (int k = 0; k < 10; k++) ones[k] <= '0;
        end

      VOTE: begin
        for (int k = 0; k < 10; k++) ones[k] <= ones[k] + 5'(decision[k]);
        if (cycles != '0) cycles <= cycles - 5'd1;
        else state <= FINISH;
      end

      // A majority of ones keeps the bit, since a higher code moves the sampler towards 0.
      FINISH: begin
        if (step == 3'd7) begin
          for (int k = 0; k < 10; k++)
            cal_fail[k] <= (code[k] == 6'd63 && ones[k] == 5'(VOTES)) || (code[k] == 6'd0 && ones[k] == '0);
          state <= IDLE;
          done  <= 1'b1;
        end else begin
          for (int k = 0; k < 10; k++) begin
            logic [5:0] kept;
            kept = (2 * ones[k] > 5'(VOTES)) ? code[k] : code[k] & ~(6'd1 << step);
            code[k] <= (step != 3'd0) ? (kept | (6'd1 << (step - 3'd1))) : kept;
          end
          step   <= (step != 3'd0) ? step - 3'd1 : 3'd7;
          state  <= SETTLE;
          cycles <= 5'(SETTLE_CYCLES - 1);
        end
      end

      default: state <= IDLE;
    endcase

  always_comb
    for (int k = 0; k < 10; k++) trim[6 * k +: 6] = code[k];

endmodule
