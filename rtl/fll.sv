// Frequency loop: counts clk_word against ref_clk and sets the ring's band and fine codes.
module fll (
  input  logic        ref_clk,
  input  logic        rst,          // ref_clk domain
  input  logic        clk_word,
  input  logic        word_rst,     // clk_word domain
  input  logic        enable,
  input  logic        hold,         // a code override is set
  input  logic        keep,         // band and fine hold while enable is low
  input  logic        check,        // start with one tracking window at the held codes
  output logic [3:0]  band,
  output logic [8:0]  fine,
  output logic        locked,
  output logic        lost,         // sticky until enable falls
  output logic [2:0]  state,
  output logic [15:0] count
);

  localparam logic [2:0] IDLE       = 3'd0;
  localparam logic [2:0] BAND       = 3'd1;
  localparam logic [2:0] BAND_CHECK = 3'd2;
  localparam logic [2:0] FINE       = 3'd3;
  localparam logic [2:0] TRACK      = 3'd4;
  localparam logic [2:0] CHECK      = 3'd5;

  localparam logic [12:0] BAND_WINDOW      = 13'd1024;
  localparam logic [12:0] FINE_HIGH_WINDOW = 13'd2048;
  localparam logic [12:0] FINE_LOW_WINDOW  = 13'd4096;
  localparam logic signed [16:0] DEAD_BAND = 17'sd2;
  localparam logic [3:0]  START_BAND       = 4'd8;
  localparam logic [8:0]  MID_FINE         = 9'd256;
  localparam logic [12:0] FINE_FULL_SCALE  = 13'd3584;   // fine LSB is 1/3584 of the band current
  // Lock is lost after four tracking windows running with the count LOSS_ERROR or more off. The
  // window rule carries about 15,000 ppm, and 3,000 ppm below it, 12,000 ppm, is 49 counts at
  // N = 4096. A supply step from 1.71 to 1.80 V at ss (165.5 ppm/mV, about 14,900 ppm, 61
  // counts) loses lock, steps of up to about 70 mV there keep it, and so does a step of the ring
  // by 9,324 ppm (38 counts). A ring 3 % slow (123 counts) loses it.
  localparam logic [16:0] LOSS_ERROR       = 17'd49;
  localparam logic [2:0]  LOSS_WINDOWS     = 3'd4;
  // A check starts its window 32 cycles after enable, once the word count runs.
  localparam logic [12:0] CHECK_LEAD       = 13'd32;

  // GRAY COUNTER ON CLK_WORD
  // The count runs in two bytes, so that no carry crosses sixteen bits in a cycle when the band
  // search runs the ring at its top code. The upper byte steps on a carry registered a cycle
  // ahead, and the Gray code follows the registered count a word clock later, which every
  // window sees alike.
  logic [7:0]  word_lower;
  logic [7:0]  word_upper;
  logic        word_carry;          // word_lower reads 255
  logic [15:0] word_gray;

  always_ff @(posedge clk_word or posedge word_rst)
    if (word_rst) begin
      word_lower <= '0;
      word_upper <= '0;
      word_carry <= 1'b0;
      word_gray  <= '0;
    end else begin
      word_lower <= word_lower + 8'd1;
      word_carry <= word_lower == 8'd254;
      if (word_carry) word_upper <= word_upper + 8'd1;
      word_gray  <= {word_upper, word_lower} ^ ({word_upper, word_lower} >> 1);
    end

  // SYNCHRONISER INTO REF_CLK
  // The Gray count is decoded in two registered steps, the upper byte first, and both the
  // snapshot and the window's end take the same decoded register, so every window keeps its
  // exact length.
  logic [15:0] gray_synced;
  logic [7:0]  upper_binary;
  logic [7:0]  lower_gray;
  logic [15:0] sampled;

  sync_level #(.WIDTH(16)) u_gray (.clk(ref_clk), .rst, .in(word_gray), .out(gray_synced));

  always_ff @(posedge ref_clk or posedge rst)
    if (rst) begin
      upper_binary <= '0;
      lower_gray   <= '0;
      sampled      <= '0;
    end else begin
      for (int i = 0; i < 8; i++) upper_binary[i] <= ^(gray_synced[15:8] >> i);
      lower_gray <= gray_synced[7:0];
      sampled[15:8] <= upper_binary;
      for (int i = 0; i < 8; i++) sampled[i] <= upper_binary[0] ^ (^(lower_gray >> i));
    end

  // WINDOW
  // A window's count is taken at its end in two halves, the lower half and its borrow first and
  // the upper half a cycle later. Its error follows, then the search's choices, and the codes
  // change a cycle after that, when the next window starts. ending[0] marks the lower half,
  // ending[1] the count, ending[2] the error and ending[3] the choices.
  logic [12:0] timer;
  logic [12:0] window;
  logic [15:0] snapshot;
  logic [8:0]  low_half;           // with the borrow on top
  logic [7:0]  high_sampled;
  logic [15:0] measured;
  logic [3:0]  ending;
  logic        window_end;
  logic        decide;

  assign window_end = (state != IDLE) && (timer == '0) && (ending == '0);
  assign decide     = ending[3];

  // ERRORS
  logic signed [16:0] error;         // count minus window length
  logic        [16:0] error_size;
  logic               slow;          // count at or below the target

  // WINDOW RESULTS ON A GATED CLOCK
  // In tracking, the window's results change only from its end to the next window's start, so
  // their clock runs from six cycles before the end until the cycle after the decision. Outside
  // tracking it runs on, since a hold or a restart may take a snapshot at any cycle. The
  // synchroniser stays on ref_clk itself, so the snapshot is always a settled count.
  logic window_clock_on;
  logic window_clock;

  always_ff @(posedge ref_clk or posedge rst)
    if (rst) window_clock_on <= 1'b1;
    else     window_clock_on <= state != TRACK || !enable || hold || timer <= 13'd6 || ending != '0;

  clock_gate u_window_gate (.clk(ref_clk), .enable(window_clock_on), .gated(window_clock));

  always_ff @(posedge window_clock or posedge rst)
    if (rst) begin
      snapshot <= '0;
      count    <= '0;
    end else if (enable && !hold) begin
      if (state == IDLE) snapshot <= sampled;
      else if (decide) begin
        snapshot <= sampled;
        count    <= measured;
      end
    end

  always_ff @(posedge window_clock or posedge rst)
    if (rst) begin
      low_half     <= '0;
      high_sampled <= '0;
      measured     <= '0;
      error        <= '0;
      error_size   <= '0;
      slow         <= 1'b0;
    end else begin
      if (window_end) begin
        low_half     <= {1'b0, sampled[7:0]} - {1'b0, snapshot[7:0]};
        high_sampled <= sampled[15:8];
      end
      if (ending[0]) measured <= {high_sampled - snapshot[15:8] - 8'(low_half[8]), low_half[7:0]};
      if (ending[1]) begin
        error      <= $signed({1'b0, measured}) - $signed({4'b0, window});
        error_size <= (measured > 16'(window)) ? 17'(measured - 16'(window)) : 17'(16'(window) - measured);
        slow       <= measured <= 16'(window);
      end
    end

  // BAND MOVE
  // units(b) / units(b + 1) upward and units(b) / units(b - 1) downward, 16 fractional bits,
  // from the ring DAC's band ladder
  function automatic logic [16:0] move_ratio(input logic up, input logic [3:0] from);
    case ({up, from})
      {1'b1, 4'd0}: move_ratio = 17'd61854;
      {1'b1, 4'd1}: move_ratio = 17'd62050;
      {1'b1, 4'd2}: move_ratio = 17'd62226;
      {1'b1, 4'd3}: move_ratio = 17'd61791;
      {1'b1, 4'd4}: move_ratio = 17'd61994;
      {1'b1, 4'd5}: move_ratio = 17'd62175;
      {1'b1, 4'd6}: move_ratio = 17'd62339;
      {1'b1, 4'd7}: move_ratio = 17'd62007;
      {1'b1, 4'd8}: move_ratio = 17'd61961;
      {1'b1, 4'd9}: move_ratio = 17'd62146;
      {1'b1, 4'd10}: move_ratio = 17'd62313;
      {1'b1, 4'd11}: move_ratio = 17'd61884;
      {1'b1, 4'd12}: move_ratio = 17'd61895;
      {1'b1, 4'd13}: move_ratio = 17'd62087;
      {1'b1, 4'd14}: move_ratio = 17'd62259;
      {1'b0, 4'd1}: move_ratio = 17'd69437;
      {1'b0, 4'd2}: move_ratio = 17'd69218;
      {1'b0, 4'd3}: move_ratio = 17'd69022;
      {1'b0, 4'd4}: move_ratio = 17'd69508;
      {1'b0, 4'd5}: move_ratio = 17'd69281;
      {1'b0, 4'd6}: move_ratio = 17'd69078;
      {1'b0, 4'd7}: move_ratio = 17'd68897;
      {1'b0, 4'd8}: move_ratio = 17'd69266;
      {1'b0, 4'd9}: move_ratio = 17'd69317;
      {1'b0, 4'd10}: move_ratio = 17'd69111;
      {1'b0, 4'd11}: move_ratio = 17'd68926;
      {1'b0, 4'd12}: move_ratio = 17'd69404;
      {1'b0, 4'd13}: move_ratio = 17'd69391;
      {1'b0, 4'd14}: move_ratio = 17'd69177;
      {1'b0, 4'd15}: move_ratio = 17'd68985;
      default: move_ratio = '0;
    endcase
  endfunction

  // Fine code after a band move that keeps units(b) x (3584 + fine). It depends on band and fine
  // alone, which hold for a whole window, so the product has the window's length to settle and
  // is registered for the next window end. fine[8] picks the direction, since a move starts only
  // at fine 511 (up) or 0 (down).
  logic [28:0] move_product;
  logic [12:0] move_scaled;
  logic [8:0]  moved_fine;

  assign move_product = 29'(move_ratio(fine[8], band)) * 29'(FINE_FULL_SCALE + 13'(fine));
  assign move_scaled  = 13'((move_product + 29'd32768) >> 16);

  // moved_fine is read only at the end of a tracking window at a fine rail, so its clock runs
  // only there. The gate opens from the second cycle after fine reaches a rail, and the last edge
  // before the window's end, thousands of cycles later, takes the settled product.
  logic rail_clock_on;
  logic rail_clock;

  always_ff @(posedge ref_clk or posedge rst)
    if (rst) rail_clock_on <= 1'b0;
    else     rail_clock_on <= state == TRACK && (fine == '0 || fine == '1);

  clock_gate u_rail_gate (.clk(ref_clk), .enable(rail_clock_on), .gated(rail_clock));

  always_ff @(posedge rail_clock or posedge rst)
    if (rst)                                            moved_fine <= MID_FINE;
    else if (move_scaled < FINE_FULL_SCALE)             moved_fine <= '0;
    else if (move_scaled > FINE_FULL_SCALE + 13'd511)   moved_fine <= '1;
    else                                                moved_fine <= 9'(move_scaled - FINE_FULL_SCALE);

  // SEARCH AND TRACKING
  logic [3:0]  bit_index;
  logic [3:0]  low_band;
  logic [3:0]  high_band;
  logic [16:0] low_error;
  logic [16:0] high_error;
  logic        has_low;
  logic        has_high;
  logic [3:0]  band_result;
  logic [3:0]  nearest;
  logic        zero_nearer;          // band 0 at least as near as the nearest above
  logic [3:0]  band_result_next;
  logic [3:0]  nearest_next;
  logic [2:0]  misses;               // tracking windows running beyond LOSS_ERROR while locked
  logic        missed;
  logic        losing;               // the decision that declares lock lost

  assign missed = locked && error_size >= LOSS_ERROR;
  assign losing = decide && state == TRACK && missed && misses == LOSS_WINDOWS - 3'd1;

  assign band_result_next = slow ? band : (band & ~(4'd1 << bit_index));

  always_comb begin
    logic [3:0]  low_b, high_b;
    logic [16:0] low_e, high_e;
    logic        low_v, high_v;
    low_b  = low_band;  low_e  = low_error;  low_v  = has_low;
    high_b = high_band; high_e = high_error; high_v = has_high;
    if (slow) begin
      low_b = band; low_e = error_size; low_v = 1'b1;
    end else begin
      high_b = band; high_e = error_size; high_v = 1'b1;
    end
    nearest_next = (low_v && (!high_v || low_e <= high_e)) ? low_b : high_b;
  end

  // SEARCH STATE ON A GATED CLOCK
  // The registers below serve the band and fine search alone, and their clock stops in tracking.
  // search_clock_on decides the next edge, so it is on outside tracking and while enable is low
  // or hold high, which the start from idle follows, and it opens for the decision that declares
  // lock lost, where the search starts again.
  logic search_clock_on;
  logic search_clock;

  always_ff @(posedge ref_clk or posedge rst)
    if (rst) search_clock_on <= 1'b1;
    else     search_clock_on <= state != TRACK || !enable || hold
                                || (ending[2] && missed && misses == LOSS_WINDOWS - 3'd1);

  clock_gate u_search_gate (.clk(ref_clk), .enable(search_clock_on), .gated(search_clock));

  // The choices are registered a cycle ahead of the decision. band, bit_index and the stored
  // bands and errors change only at a decision, so they are those of the decision.
  always_ff @(posedge search_clock or posedge rst)
    if (rst) begin
      band_result <= '0;
      nearest     <= '0;
      zero_nearer <= 1'b0;
    end else if (ending[2]) begin
      band_result <= band_result_next;
      nearest     <= nearest_next;
      zero_nearer <= error_size <= high_error;
    end

  always_ff @(posedge search_clock or posedge rst)
    if (rst) begin
      bit_index  <= 4'd3;
      low_band   <= '0;
      high_band  <= '0;
      low_error  <= '0;
      high_error <= '0;
      has_low    <= 1'b0;
      has_high   <= 1'b0;
    end else if (enable && !hold) begin
      if (state == IDLE || losing || (decide && state == CHECK)) begin
        bit_index <= 4'd3;
        has_low   <= 1'b0;
        has_high  <= 1'b0;
      end else if (decide) begin
        case (state)
          BAND: begin
            if (slow) begin
              low_band  <= band;
              low_error <= error_size;
              has_low   <= 1'b1;
            end else begin
              high_band  <= band;
              high_error <= error_size;
              has_high   <= 1'b1;
            end
            if (bit_index != 0) bit_index <= bit_index - 4'd1;
            else if (band_result != '0 || has_low || slow) bit_index <= 4'd8;
          end
          BAND_CHECK: bit_index <= 4'd8;
          FINE:       if (bit_index != 0) bit_index <= bit_index - 4'd1;
          default: ;
        endcase
      end
    end

  always_ff @(posedge ref_clk or posedge rst)
    if (rst) begin
      state      <= IDLE;
      band       <= START_BAND;
      fine       <= MID_FINE;
      locked     <= 1'b0;
      lost       <= 1'b0;
      misses     <= '0;
      timer      <= '0;
      ending     <= '0;
      window     <= BAND_WINDOW;
    end else if (!enable) begin
      state  <= IDLE;
      if (!keep) begin
        band <= START_BAND;
        fine <= MID_FINE;
      end
      locked <= 1'b0;
      lost   <= 1'b0;
      misses <= '0;
      timer  <= '0;
      ending <= '0;
    end else if (hold) begin
      // No decisions on codes that the ring does not run. The codes hold, and the search starts
      // again from idle once the override is released.
      state  <= IDLE;
      locked <= 1'b0;
      misses <= '0;
      timer  <= '0;
      ending <= '0;
    end else if (state == IDLE && check) begin
      // The held codes are counted first, from CHECK_LEAD cycles on
      if (timer != CHECK_LEAD) timer <= timer + 13'd1;
      else begin
        state  <= CHECK;
        window <= FINE_LOW_WINDOW;
        timer  <= FINE_LOW_WINDOW - 13'd1;
      end
    end else if (state == IDLE) begin
      state     <= BAND;
      band      <= START_BAND;
      fine      <= MID_FINE;
      window    <= BAND_WINDOW;
      timer     <= BAND_WINDOW - 13'd1;
    end else if (!decide) begin
      ending <= {ending[2:0], window_end};
      if (timer != '0) timer <= timer - 13'd1;
    end else begin
      ending   <= '0;
      timer    <= window - 13'd1;
      case (state)

        // Band by successive approximation at mid-code fine, remembering the nearest below and above
        BAND: begin
          if (bit_index != 0) band <= band_result | (4'd1 << (bit_index - 4'd1));
          else if (band_result == '0 && !has_low && !slow) begin
            // Band 0 is the only band the search did not measure
            state <= BAND_CHECK;
            band  <= '0;
          end else begin
            state     <= FINE;
            band      <= nearest;
            window    <= FINE_HIGH_WINDOW;
            timer     <= FINE_HIGH_WINDOW - 13'd1;
          end
        end

        BAND_CHECK: begin
          state     <= FINE;
          band      <= zero_nearer ? 4'd0 : high_band;
          window    <= FINE_HIGH_WINDOW;
          timer     <= FINE_HIGH_WINDOW - 13'd1;
        end

        FINE: begin
          if (bit_index != 0) begin
            fine      <= (slow ? fine : (fine & ~(9'd1 << bit_index))) | (9'd1 << (bit_index - 4'd1));
            window    <= (bit_index > 4'd4) ? FINE_HIGH_WINDOW : FINE_LOW_WINDOW;
            timer     <= ((bit_index > 4'd4) ? FINE_HIGH_WINDOW : FINE_LOW_WINDOW) - 13'd1;
          end else begin
            fine   <= slow ? fine : (fine & ~9'd1);
            state  <= TRACK;
            window <= FINE_LOW_WINDOW;
            timer  <= FINE_LOW_WINDOW - 13'd1;
          end
        end

        // A count inside the lost-lock threshold keeps the held codes and locks at once, and
        // tracking takes it into the dead band. Any other starts the band search.
        CHECK: if (error_size < LOSS_ERROR) begin
          state  <= TRACK;
          locked <= 1'b1;
        end else begin
          state     <= BAND;
          band      <= START_BAND;
          fine      <= MID_FINE;
          window    <= BAND_WINDOW;
          timer     <= BAND_WINDOW - 13'd1;
        end

        // Lock is the first tracking window inside the dead band. At a fine rail the band moves
        // by one and fine jumps to the code of equal DAC current, and tracking goes on. A lost
        // lock starts the band search at this decision, as a start from idle would.
        TRACK: if (losing) begin
          state     <= BAND;
          band      <= START_BAND;
          fine      <= MID_FINE;
          locked    <= 1'b0;
          lost      <= 1'b1;
          misses    <= '0;
          window    <= BAND_WINDOW;
          timer     <= BAND_WINDOW - 13'd1;
        end else begin
          misses <= missed ? misses + 3'd1 : '0;
          if (error < DEAD_BAND && error > -DEAD_BAND) locked <= 1'b1;
          if (error >= DEAD_BAND) begin
            if (fine != '0) fine <= fine - 9'd1;
            else if (band != '0) begin
              band <= band - 4'd1;
              fine <= moved_fine;
            end
          end else if (error <= -DEAD_BAND) begin
            if (fine != '1) fine <= fine + 9'd1;
            else if (band != '1) begin
              band <= band + 4'd1;
              fine <= moved_fine;
            end
          end
        end

        default: state <= IDLE;
      endcase
    end

endmodule
