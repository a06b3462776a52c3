// All receiver logic: data path, frequency loop, calibration, bring-up, PRBS checker and registers.
module rx_digital (
  input  logic        ref_clk,
  input  logic        reset,

  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // LANE
  input  logic        clk_r,
  input  logic [9:0]  d,
  output logic [3:0]  band,
  output logic [8:0]  fine,
  output logic [59:0] trim,
  output logic        cal_en,
  output logic        bias_en,
  output logic        en,

  // DATA
  output logic        clk_word,
  output logic [15:0] word,
  output logic        valid
);

  // RESETS
  // Every clk_r and clk_word register is held in reset while en is low and released through its
  // synchroniser once the ring runs. The ring's clamp can cut a clk_r pulse short at en's edges,
  // and a register that saw it while its neighbours did not would stay out of step.
  logic ref_rst;
  logic word_rst;
  logic lane_reset;

  assign lane_reset = reset || !en;

  reset_sync u_ref_reset  (.clk(ref_clk),  .reset,               .rst(ref_rst));
  reset_sync u_word_reset (.clk(clk_word), .reset(lane_reset), .rst(word_rst));

  // DATA PATH
  logic [15:0] window_errors;
  logic [9:0]  last_samples;
  logic        path_valid;

  rx_digital_path u_path (
    .clk_r,
    .reset        (lane_reset),
    .d,
    .clk_word,
    .word,
    .valid     (path_valid),
    .err_count (window_errors),
    .last_samples
  );

  // REGISTERS
  logic        enable, restart, prbs_enable, prbs_select;
  logic        band_override, fine_override, trim_override;
  logic [3:0]  override_band;
  logic [8:0]  override_fine;
  logic [59:0] override_trim;
  logic [2:0]  state, fll_state;
  logic [1:0]  cause;
  logic [9:0]  fail;
  logic        locked, lost_lock, hold;
  logic [15:0] fll_count;
  logic [59:0] trim_synced;
  logic [15:0] window_errors_synced, prbs_errors_synced;
  logic        count_fetch, count_waiting;

  regs u_regs (
    .ref_clk,
    .rst           (ref_rst),
    .psel,
    .penable,
    .pwrite,
    .paddr,
    .pwdata,
    .prdata,
    .pready,
    .pslverr,
    .enable,
    .restart,
    .prbs_enable,
    .prbs_select,
    .band_override,
    .fine_override,
    .trim_override,
    .override_band,
    .override_fine,
    .override_trim,
    .state,
    .locked,
    .lost_lock,
    .cause,
    .cal_fail      (fail),
    .band,
    .fine,
    .trim          (trim_override ? override_trim : trim_synced),
    .window_errors (window_errors_synced),
    .prbs_errors   (prbs_errors_synced),
    .fll_count,
    .fll_state,
    .count_fetch,
    .count_waiting
  );

  // BRING-UP
  logic       fll_enable, cal_start, cal_done_synced, valid_enable;

  assign hold = band_override || fine_override;
  logic [9:0] cal_fail_synced;

  bringup u_bringup (
    .ref_clk,
    .rst        (ref_rst),
    .enable,
    .restart,
    .hold,
    .locked,
    .cal_done   (cal_done_synced),
    .cal_fail   (cal_fail_synced),
    .state,
    .cause,
    .fail,
    .bias_en,
    .en,
    .fll_enable,
    .cal_en,
    .cal_start,
    .valid_enable
  );

  // VALID
  // Words are flagged valid only while bring-up allows it, through a level synchronised into
  // clk_word, so no word taken during a search or a recalibration is flagged.
  logic valid_enable_word;

  sync_level u_valid_enable (.clk(clk_word), .rst(word_rst), .in(valid_enable), .out(valid_enable_word));

  assign valid = path_valid && valid_enable_word;

  // FREQUENCY LOOP
  logic [3:0] fll_band;
  logic [8:0] fll_fine;

  fll u_fll (
    .ref_clk,
    .rst      (ref_rst),
    .clk_word,
    .word_rst,
    .enable   (fll_enable),
    .hold,
    .band     (fll_band),
    .fine     (fll_fine),
    .locked,
    .lost     (lost_lock),
    .state    (fll_state),
    .count    (fll_count)
  );

  always_ff @(posedge ref_clk or posedge ref_rst)
    if (ref_rst) begin
      band <= 4'd8;
      fine <= 9'd256;
    end else begin
      band <= band_override ? override_band : fll_band;
      fine <= fine_override ? override_fine : fll_fine;
    end

  // OFFSET CALIBRATION
  // offset_cal and the status crossing clock from cal_en until the result has crossed.
  logic        cal_en_word, cal_start_word, cal_done, cal_active;
  logic [9:0]  cal_fail;
  logic [59:0] cal_trim;

  sync_level u_cal_en (.clk(clk_word), .rst(word_rst), .in(cal_en), .out(cal_en_word));
  sync_level u_cal_start (.clk(clk_word), .rst(word_rst), .in(cal_start), .out(cal_start_word));

  offset_cal u_offset_cal (
    .clk      (clk_word),
    .rst      (word_rst),
    .cal_en   (cal_en_word),
    .start    (cal_start_word),
    .decision (last_samples),
    .trim     (cal_trim),
    .done     (cal_done),
    .cal_fail,
    .active   (cal_active)
  );

  sync_bus #(.WIDTH(71), .RESET_VALUE({11'd0, {10{6'd32}}})) u_cal_status (
    .source_clk   (clk_word),
    .source_rst   (word_rst),
    .source_run   (cal_active),
    .source_value ({cal_done, cal_fail, cal_trim}),
    .target_clk   (ref_clk),
    .target_rst   (ref_rst),
    .target_value ({cal_done_synced, cal_fail_synced, trim_synced})
  );

  // The override select is quasi-static: it is written only while the lane is stopped or in test.
  assign trim = trim_override ? override_trim : cal_trim;

  // PRBS CHECKER
  logic [1:0]  prbs_control;
  logic [15:0] prbs_errors;

  sync_level #(.WIDTH(2)) u_prbs_control (
    .clk (clk_word),
    .rst (word_rst),
    .in  ({prbs_select, prbs_enable}),
    .out (prbs_control)
  );

  prbs_check u_prbs_check (
    .clk         (clk_word),
    .rst         (word_rst),
    .enable      (prbs_control[0]),
    .select      (prbs_control[1]),
    .word,
    .valid,
    .error_count (prbs_errors)
  );

  // The error counts cross only for a read of either, which waits for them.
  sync_fetch #(.WIDTH(32)) u_error_counts (
    .source_clk     (clk_word),
    .source_rst     (word_rst),
    .source_value   ({prbs_errors, window_errors}),
    .target_clk     (ref_clk),
    .target_rst     (ref_rst),
    .target_fetch   (count_fetch),
    .target_waiting (count_waiting),
    .target_value   ({prbs_errors_synced, window_errors_synced})
  );

endmodule
