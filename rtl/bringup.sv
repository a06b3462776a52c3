// Bring-up sequencer: bias, ring, frequency loop, offset calibration, run.
module bringup #(
  parameter int BIAS_CYCLES   = 1250,   // 10 us at 125 MHz
  parameter int FLL_CYCLES    = 75000,  // 600 us
  parameter int CAL_CYCLES    = 6250,   // 50 us
  parameter int SETTLE_CYCLES = 125     // 1 us for the CTLE to settle in calibration mode
) (
  input  logic       ref_clk,
  input  logic       rst,
  input  logic       enable,
  input  logic       restart,
  input  logic       hold,         // a code override is set
  input  logic       locked,
  input  logic       cal_done,
  input  logic [9:0] cal_fail,
  output logic [2:0] state,
  output logic [1:0] cause,
  output logic [9:0] fail,
  output logic       bias_en,
  output logic       en,
  output logic       fll_enable,
  output logic       cal_en,
  output logic       cal_start,
  output logic       valid_enable  // words may be flagged valid
);

  localparam logic [2:0] IDLE  = 3'd0;
  localparam logic [2:0] BIAS  = 3'd1;
  localparam logic [2:0] FLL   = 3'd2;
  localparam logic [2:0] CAL   = 3'd3;
  localparam logic [2:0] RUN   = 3'd4;
  localparam logic [2:0] ERROR = 3'd5;

  localparam logic [1:0] NONE        = 2'd0;
  localparam logic [1:0] FLL_TIMEOUT = 2'd1;
  localparam logic [1:0] CAL_TIMEOUT = 2'd2;
  localparam logic [1:0] CAL_FAILED  = 2'd3;

  // A stop or restart with the ring running takes valid_enable down at once and en four cycles
  // (32 ns) later, so valid has crossed into clk_word and fallen before en's fall resets the data
  // path. Two word cycles take 21 ns at 380 MHz, the bottom of the ring's range.
  localparam logic [1:0] STOP_WAIT = 2'd3;   // cycles before en falls, less one

  logic [16:0] timer;
  logic        stopping;
  logic [1:0]  stop_timer;

  always_ff @(posedge ref_clk or posedge rst)
    if (rst) begin
      state      <= IDLE;
      cause      <= NONE;
      fail       <= '0;
      timer      <= '0;
      bias_en    <= 1'b0;
      en         <= 1'b0;
      fll_enable <= 1'b0;
      cal_en     <= 1'b0;
      cal_start  <= 1'b0;
      stopping   <= 1'b0;
      stop_timer <= '0;
    end else if ((!enable || restart) && en && !stopping) begin
      stopping   <= 1'b1;
      stop_timer <= STOP_WAIT;
    end else if (stopping && stop_timer != '0) begin
      stop_timer <= stop_timer - 2'd1;
    end else if (stopping || !enable || restart) begin
      stopping   <= 1'b0;
      state      <= IDLE;
      bias_en    <= 1'b0;
      en         <= 1'b0;
      fll_enable <= 1'b0;
      cal_en     <= 1'b0;
      cal_start  <= 1'b0;
    end else case (state)

      IDLE: begin
        state   <= BIAS;
        cause   <= NONE;
        fail    <= '0;
        bias_en <= 1'b1;
        timer   <= 17'(BIAS_CYCLES - 1);
      end

      // The ring's clamp is released only once the DAC mirrors have settled.
      BIAS:
        if (timer != '0) timer <= timer - 17'd1;
        else begin
          state      <= FLL;
          en         <= 1'b1;
          fll_enable <= 1'b1;
          timer      <= 17'(FLL_CYCLES - 1);
        end

      // With a code override set the loop holds, and the lane runs on the override's codes.
      FLL:
        if (locked || hold) begin
          state  <= CAL;
          cal_en <= 1'b1;
          timer  <= 17'(CAL_CYCLES - 1);
        end else if (timer != '0) timer <= timer - 17'd1;
        else begin
          state <= ERROR;
          cause <= FLL_TIMEOUT;
        end

      CAL: begin
        // Calibration starts once the CTLE has settled and the last done has cleared.
        if (!cal_start && !cal_done && timer <= 17'(CAL_CYCLES - 1 - SETTLE_CYCLES)) cal_start <= 1'b1;
        if (cal_start && cal_done) begin
          fail      <= cal_fail;
          cal_en    <= 1'b0;
          cal_start <= 1'b0;
          state     <= (cal_fail != '0) ? ERROR : RUN;
          cause     <= (cal_fail != '0) ? CAL_FAILED : NONE;
        end else if (timer != '0) timer <= timer - 17'd1;
        else begin
          state     <= ERROR;
          cause     <= CAL_TIMEOUT;
          cal_en    <= 1'b0;
          cal_start <= 1'b0;
        end
      end

      // A lost lock, or an override released, sends the loop back to its search. The lane then
      // goes through the loop's time-out and calibration again, as from a start.
      RUN:
        if (!locked && !hold) begin
          state <= FLL;
          timer <= 17'(FLL_CYCLES - 1);
        end

      default: ;
    endcase

  // VALID
  // Words are flagged valid only in run with the loop locked, or with a code override set, under
  // which bring-up runs the lane on the override's codes. Lost lock and an override's release
  // take bring-up out of run, and no word is valid until it is back.
  always_ff @(posedge ref_clk or posedge rst)
    if (rst) valid_enable <= 1'b0;
    else     valid_enable <= enable && !restart && !stopping && state == RUN && (locked || hold);

endmodule
