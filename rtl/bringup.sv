// Bring-up sequencer: bias, ring, frequency loop, offset calibration, run, power-down and wake-up.
module bringup #(
  parameter int BIAS_CYCLES   = 1250,   // 10 us at 125 MHz
  parameter int FLL_CYCLES    = 75000,  // 600 us
  parameter int CAL_CYCLES    = 6250,   // 50 us
  parameter int SETTLE_CYCLES = 125,    // 1 us for the CTLE to enter or leave calibration mode
  parameter int PATH_CYCLES   = 16,     // 128 ns for the data path's 60 ns from d to word
  parameter int LANE_CYCLES   = 1250    // 10 us for lane b's front end after pd_b falls
) (
  input  logic       ref_clk,
  input  logic       rst,
  input  logic       enable,
  input  logic       restart,
  input  logic       pd,
  input  logic       pd_b,
  input  logic       hold,         // a code override is set
  input  logic       locked,
  input  logic       searching,    // the loop is in its band or fine search
  input  logic       cal_done,
  input  logic [9:0] cal_fail,
  input  logic       cal_done_b,
  input  logic [9:0] cal_fail_b,
  output logic [2:0] state,
  output logic [1:0] cause,
  output logic [9:0] fail,
  output logic [9:0] fail_b,
  output logic       bias_en,
  output logic       en,
  output logic       lane_on,
  output logic       lane_on_b,
  output logic       fll_enable,
  output logic       keep,         // band, fine and trims hold while en is low
  output logic       check,        // the loop checks the held codes before any search
  output logic       cal_en,
  output logic       cal_start,
  output logic       cal_start_b,
  output logic       valid_enable, // words may be flagged valid
  output logic       valid_enable_b,
  output logic       lane_b_run    // lane b's data path may leave reset
);

  localparam logic [2:0] IDLE  = 3'd0;
  localparam logic [2:0] BIAS  = 3'd1;
  localparam logic [2:0] FLL   = 3'd2;
  localparam logic [2:0] CAL   = 3'd3;
  localparam logic [2:0] RUN   = 3'd4;
  localparam logic [2:0] ERROR = 3'd5;
  localparam logic [2:0] DOWN  = 3'd6;
  localparam logic [2:0] WAKE  = 3'd7;

  localparam logic [1:0] NONE        = 2'd0;
  localparam logic [1:0] FLL_TIMEOUT = 2'd1;
  localparam logic [1:0] CAL_TIMEOUT = 2'd2;
  localparam logic [1:0] CAL_FAILED  = 2'd3;

  // A stop, restart or pd with the ring running takes valid_enable down at once and en four
  // cycles (32 ns) later, so valid has crossed into clk_word and fallen before en's fall resets
  // the data path. Two word cycles take 21 ns at 380 MHz, the bottom of the ring's range.
  localparam logic [1:0] STOP_WAIT = 2'd3;   // cycles before en falls, less one

  logic [16:0] timer;
  logic        stopping;
  logic        stop_cold;    // the stop under way came from enable or restart, not pd
  logic [1:0]  stop_timer;
  logic        halt;
  logic        cold;
  logic        calibrate_b;  // lane b takes part in this calibration
  logic        cal_finished;
  logic        cal_failed;

  assign halt = !enable || restart || pd;
  assign cold = !enable || restart || (stopping && stop_cold);

  assign cal_start_b  = cal_start && calibrate_b;
  assign cal_finished = cal_start && cal_done && (cal_done_b || !calibrate_b);
  assign cal_failed   = cal_fail != '0 || (calibrate_b && cal_fail_b != '0);

  // The front ends take the bias with the ring's DAC
  assign lane_on = bias_en;

  // WARM RESTART
  // keep is set in run after a calibration that passed and cleared by a reset, a stop, a
  // restart, or a calibration starting. Through pd it holds the loop's codes and the trims, and
  // the wake-up after pd then checks one tracking window (WAKE) before any search, and goes to
  // run with no calibration. check is the wake-up under way.
  always_ff @(posedge ref_clk or posedge rst)
    if (rst) begin
      state       <= IDLE;
      cause       <= NONE;
      fail        <= '0;
      fail_b      <= '0;
      timer       <= '0;
      bias_en     <= 1'b0;
      en          <= 1'b0;
      fll_enable  <= 1'b0;
      keep        <= 1'b0;
      check       <= 1'b0;
      cal_en      <= 1'b0;
      cal_start   <= 1'b0;
      calibrate_b <= 1'b0;
      stopping    <= 1'b0;
      stop_cold   <= 1'b0;
      stop_timer  <= '0;
    end else if (halt && en && !stopping) begin
      stopping   <= 1'b1;
      stop_cold  <= !enable || restart;
      stop_timer <= STOP_WAIT;
    end else if (stopping && stop_timer != '0) begin
      stop_timer <= stop_timer - 2'd1;
      if (!enable || restart) stop_cold <= 1'b1;
    end else if (stopping || halt) begin
      // pd alone parks bring-up in power-down, with the codes and trims kept
      stopping   <= 1'b0;
      stop_cold  <= 1'b0;
      state      <= cold ? IDLE : DOWN;
      bias_en    <= 1'b0;
      en         <= 1'b0;
      fll_enable <= 1'b0;
      check      <= 1'b0;
      cal_en     <= 1'b0;
      cal_start  <= 1'b0;
      if (cold) keep <= 1'b0;
    end else case (state)

      IDLE: begin
        state   <= BIAS;
        cause   <= NONE;
        fail    <= '0;
        fail_b  <= '0;
        bias_en <= 1'b1;
        timer   <= 17'(BIAS_CYCLES - 1);
      end

      // pd has fallen
      DOWN: begin
        state   <= BIAS;
        cause   <= NONE;
        fail    <= '0;
        fail_b  <= '0;
        bias_en <= 1'b1;
        check   <= keep;
        timer   <= 17'(BIAS_CYCLES - 1);
      end

      // The ring's clamp is released only once the DAC mirrors have settled.
      BIAS:
        if (timer != '0) timer <= timer - 17'd1;
        else begin
          state      <= check ? WAKE : FLL;
          en         <= 1'b1;
          fll_enable <= 1'b1;
          timer      <= 17'(FLL_CYCLES - 1);
        end

      // The loop counts one tracking window on the kept codes. Inside the lost-lock threshold it
      // locks and the lane runs on its kept trims. Otherwise it searches from cold, and the lane
      // goes to run on its kept trims once it locks.
      WAKE:
        if (locked || hold) begin
          state <= RUN;
          check <= 1'b0;
        end else if (searching) begin
          state <= FLL;
          timer <= 17'(FLL_CYCLES - 1);
        end else if (timer != '0) timer <= timer - 17'd1;
        else begin
          state <= ERROR;
          cause <= FLL_TIMEOUT;
        end

      // With a code override set the loop holds, and the lane runs on the override's codes.
      FLL:
        if ((locked || hold) && check) begin
          state <= RUN;
          check <= 1'b0;
        end else if (locked || hold) begin
          state       <= CAL;
          cal_en      <= 1'b1;
          keep        <= 1'b0;
          calibrate_b <= lane_b_run;
          timer       <= 17'(CAL_CYCLES - 1);
        end else if (timer != '0) timer <= timer - 17'd1;
        else begin
          state <= ERROR;
          cause <= FLL_TIMEOUT;
        end

      // Both lanes calibrate at once, lane b only if it is running. Either lane's failure is a
      // calibration failure, with its own fail bits.
      CAL: begin
        // Calibration starts once the CTLE has settled and the last done has cleared.
        if (!cal_start && !cal_done && !(cal_done_b && calibrate_b)
            && timer <= 17'(CAL_CYCLES - 1 - SETTLE_CYCLES)) cal_start <= 1'b1;
        if (cal_finished) begin
          fail      <= cal_fail;
          fail_b    <= calibrate_b ? cal_fail_b : '0;
          cal_en    <= 1'b0;
          cal_start <= 1'b0;
          keep      <= !cal_failed;
          state     <= cal_failed ? ERROR : RUN;
          cause     <= cal_failed ? CAL_FAILED : NONE;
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

  // LANE B
  // pd_b takes valid_enable_b down at once and lane b's data path into reset and lane_on_b low
  // four cycles later, as a stop does for both lanes. After pd_b falls, lane b's front end has
  // LANE_CYCLES to settle before its data path leaves reset. Lane b holds its state through
  // calibration, which takes it or not at its start.
  logic        lane_b_power;
  logic        lane_b_stopping;
  logic [10:0] lane_timer;

  always_ff @(posedge ref_clk or posedge rst)
    if (rst) begin
      lane_b_power    <= 1'b1;
      lane_b_run      <= 1'b1;
      lane_b_stopping <= 1'b0;
      lane_timer      <= '0;
    end else if (state != CAL) begin
      if (pd_b && lane_b_run && !lane_b_stopping) begin
        lane_b_stopping <= 1'b1;
        lane_timer      <= 11'(STOP_WAIT);
      end else if (lane_b_stopping) begin
        if (lane_timer != '0) lane_timer <= lane_timer - 11'd1;
        else begin
          lane_b_stopping <= 1'b0;
          lane_b_run      <= 1'b0;
          lane_b_power    <= 1'b0;
        end
      end else if (pd_b) begin
        lane_b_run   <= 1'b0;
        lane_b_power <= 1'b0;
      end else if (!lane_b_power) begin
        lane_b_power <= 1'b1;
        lane_timer   <= 11'(LANE_CYCLES - 1);
      end else if (!lane_b_run) begin
        if (lane_timer != '0) lane_timer <= lane_timer - 11'd1;
        else lane_b_run <= 1'b1;
      end
    end

  always_ff @(posedge ref_clk or posedge rst)
    if (rst) lane_on_b <= 1'b0;
    else     lane_on_b <= bias_en && lane_b_power;

  // VALID
  // Words are flagged valid only in run with the loop locked, or with a code override set, under
  // which bring-up runs the lane on the override's codes. Lost lock and an override's release
  // take bring-up out of run, and no word is valid until it is back.
  //
  // After cal_en falls, valid also waits for the CTLE's first stage to start again and for the
  // data path to fill with samples taken after that, because the words in the path still carry
  // the samplers' decisions on their own offsets.
  localparam int RESTART_CYCLES = SETTLE_CYCLES + PATH_CYCLES;
  localparam int RESTART_WIDTH  = $clog2(RESTART_CYCLES);

  logic [RESTART_WIDTH-1:0] restart_timer;
  logic                     run_valid;

  always_ff @(posedge ref_clk or posedge rst)
    if (rst)                      restart_timer <= '0;
    else if (cal_en)              restart_timer <= RESTART_WIDTH'(RESTART_CYCLES - 1);
    else if (restart_timer != '0) restart_timer <= restart_timer - 1'b1;

  assign run_valid = enable && !restart && !pd && !stopping && state == RUN && (locked || hold)
                     && restart_timer == '0;

  always_ff @(posedge ref_clk or posedge rst)
    if (rst) begin
      valid_enable   <= 1'b0;
      valid_enable_b <= 1'b0;
    end else begin
      valid_enable   <= run_valid;
      valid_enable_b <= run_valid && !pd_b && lane_b_run && !lane_b_stopping;
    end

endmodule
