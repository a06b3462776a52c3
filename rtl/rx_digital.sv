// All receiver logic for two lanes on one ring: data paths, frequency loop, calibration, bring-up, PRBS checkers and registers.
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

  // LANES
  // clk_r is lane a's sampling clock. Lane b's retimer moves on its own buffer of the same
  // ring phase, and both lanes deliver on clk_word.
  input  logic        clk_r,
  input  logic [9:0]  d,
  input  logic [9:0]  d_b,
  output logic [3:0]  band,
  output logic [8:0]  fine,
  output logic [59:0] trim,
  output logic [59:0] trim_b,
  output logic        cal_en,
  output logic        bias_en,
  output logic        en,
  output logic        lane_on,
  output logic        lane_on_b,

  // DATA
  output logic        clk_word,
  output logic [15:0] word,
  output logic        valid,
  output logic [15:0] word_b,
  output logic        valid_b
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

  // Lane b's data path is also held in reset from pd_b until its front end has settled again.
  logic word_rst_b;
  logic lane_reset_b;
  logic lane_b_run;

  assign lane_reset_b = lane_reset || !lane_b_run;

  reset_sync u_word_reset_b (.clk(clk_word), .reset(lane_reset_b), .rst(word_rst_b));

  // Offset calibration and its status crossing keep the trims through pd: their reset follows
  // en's fall only when bring-up does not keep them.
  logic cal_rst;
  logic cal_reset;
  logic keep;

  assign cal_reset = reset || (!en && !keep);

  reset_sync u_cal_reset (.clk(clk_word), .reset(cal_reset), .rst(cal_rst));

  // DATA PATH
  logic [15:0] window_errors;
  logic [9:0]  last_samples;
  logic        path_valid;
  logic        clk_half;
  logic        load_pair;
  logic        load_word_early;

  rx_digital_path u_path (
    .clk_r,
    .reset        (lane_reset),
    .d,
    .clk_word,
    .clk_half,
    .load_pair,
    .load_word_early,
    .word,
    .valid     (path_valid),
    .err_count (window_errors),
    .last_samples
  );

  // Lane b on lane a's divided clocks
  logic [15:0] window_errors_b;
  logic [9:0]  last_samples_b;
  logic        path_valid_b;

  follower_path u_path_b (
    .clk_r,
    .clk_half,
    .clk_word,
    .rst            (word_rst_b),
    .lead_load_pair (load_pair),
    .load_word_early,
    .d              (d_b),
    .word           (word_b),
    .valid          (path_valid_b),
    .err_count      (window_errors_b),
    .last_samples   (last_samples_b)
  );

  // REGISTERS
  logic        enable, restart, pd, pd_b;
  logic        prbs_enable, prbs_select, prbs_enable_b, prbs_select_b;
  logic        band_override, fine_override, trim_override, trim_override_b;
  logic [3:0]  override_band;
  logic [8:0]  override_fine;
  logic [59:0] override_trim, override_trim_b;
  logic [2:0]  state, fll_state;
  logic [1:0]  cause;
  logic [9:0]  fail, fail_b;
  logic        locked, lost_lock, hold;
  logic [15:0] fll_count;
  logic [59:0] trim_synced, trim_synced_b;
  logic [15:0] window_errors_synced, prbs_errors_synced;
  logic [15:0] window_errors_synced_b, prbs_errors_synced_b;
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
    .pd,
    .pd_b,
    .prbs_enable,
    .prbs_select,
    .prbs_enable_b,
    .prbs_select_b,
    .band_override,
    .fine_override,
    .trim_override,
    .trim_override_b,
    .override_band,
    .override_fine,
    .override_trim,
    .override_trim_b,
    .state,
    .locked,
    .lost_lock,
    .cause,
    .cal_fail        (fail),
    .cal_fail_b      (fail_b),
    .band,
    .fine,
    .trim            (trim_override ? override_trim : trim_synced),
    .trim_b          (trim_override_b ? override_trim_b : trim_synced_b),
    .window_errors   (window_errors_synced),
    .prbs_errors     (prbs_errors_synced),
    .window_errors_b (window_errors_synced_b),
    .prbs_errors_b   (prbs_errors_synced_b),
    .fll_count,
    .fll_state,
    .count_fetch,
    .count_waiting
  );

  // BRING-UP
  logic       fll_enable, fll_check, searching, cal_start, cal_start_b, valid_enable, valid_enable_b;
  logic       cal_done_synced, cal_done_synced_b;
  logic [9:0] cal_fail_synced, cal_fail_synced_b;

  assign hold      = band_override || fine_override;
  // band, band check or fine
  assign searching = fll_state == 3'd1 || fll_state == 3'd2 || fll_state == 3'd3;

  bringup u_bringup (
    .ref_clk,
    .rst            (ref_rst),
    .enable,
    .restart,
    .pd,
    .pd_b,
    .hold,
    .locked,
    .searching,
    .cal_done       (cal_done_synced),
    .cal_fail       (cal_fail_synced),
    .cal_done_b     (cal_done_synced_b),
    .cal_fail_b     (cal_fail_synced_b),
    .state,
    .cause,
    .fail,
    .fail_b,
    .bias_en,
    .en,
    .lane_on,
    .lane_on_b,
    .fll_enable,
    .keep,
    .check          (fll_check),
    .cal_en,
    .cal_start,
    .cal_start_b,
    .valid_enable,
    .valid_enable_b,
    .lane_b_run
  );

  // VALID
  // Words are flagged valid only while bring-up allows it, through a level synchronised into
  // clk_word, so no word taken during a search or a recalibration is flagged.
  logic valid_enable_word;

  sync_level u_valid_enable (.clk(clk_word), .rst(word_rst), .in(valid_enable), .out(valid_enable_word));

  assign valid = path_valid && valid_enable_word;

  logic valid_enable_word_b;

  sync_level u_valid_enable_b (.clk(clk_word), .rst(word_rst_b), .in(valid_enable_b), .out(valid_enable_word_b));

  assign valid_b = path_valid_b && valid_enable_word_b;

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
    .keep,
    .check    (fll_check),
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
  // offset_cal and the status crossing clock from cal_en until the result has crossed. Both
  // lanes calibrate under the one cal_en, lane b when bring-up starts it.
  logic        cal_en_word, cal_start_word, cal_start_word_b;
  logic        cal_done, cal_active, cal_done_b, cal_active_b;
  logic [9:0]  cal_fail, cal_fail_b;
  logic [59:0] cal_trim, cal_trim_b;

  sync_level u_cal_en (.clk(clk_word), .rst(word_rst), .in(cal_en), .out(cal_en_word));
  sync_level u_cal_start (.clk(clk_word), .rst(word_rst), .in(cal_start), .out(cal_start_word));
  sync_level u_cal_start_b (.clk(clk_word), .rst(word_rst), .in(cal_start_b), .out(cal_start_word_b));

  offset_cal u_offset_cal (
    .clk      (clk_word),
    .rst      (cal_rst),
    .cal_en   (cal_en_word),
    .start    (cal_start_word),
    .decision (last_samples),
    .trim     (cal_trim),
    .done     (cal_done),
    .cal_fail,
    .active   (cal_active)
  );

  offset_cal u_offset_cal_b (
    .clk      (clk_word),
    .rst      (cal_rst),
    .cal_en   (cal_en_word),
    .start    (cal_start_word_b),
    .decision (last_samples_b),
    .trim     (cal_trim_b),
    .done     (cal_done_b),
    .cal_fail (cal_fail_b),
    .active   (cal_active_b)
  );

  sync_bus #(.WIDTH(71), .RESET_VALUE({11'd0, {10{6'd32}}})) u_cal_status (
    .source_clk   (clk_word),
    .source_rst   (cal_rst),
    .source_run   (cal_active),
    .source_value ({cal_done, cal_fail, cal_trim}),
    .target_clk   (ref_clk),
    .target_rst   (ref_rst),
    .target_value ({cal_done_synced, cal_fail_synced, trim_synced})
  );

  sync_bus #(.WIDTH(71), .RESET_VALUE({11'd0, {10{6'd32}}})) u_cal_status_b (
    .source_clk   (clk_word),
    .source_rst   (cal_rst),
    .source_run   (cal_active_b),
    .source_value ({cal_done_b, cal_fail_b, cal_trim_b}),
    .target_clk   (ref_clk),
    .target_rst   (ref_rst),
    .target_value ({cal_done_synced_b, cal_fail_synced_b, trim_synced_b})
  );

  // The override selects are quasi-static: written only while the lanes are stopped or in test.
  assign trim   = trim_override ? override_trim : cal_trim;
  assign trim_b = trim_override_b ? override_trim_b : cal_trim_b;

  // PRBS CHECKERS
  logic [1:0]  prbs_control, prbs_control_b;
  logic [15:0] prbs_errors, prbs_errors_b;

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

  sync_level #(.WIDTH(2)) u_prbs_control_b (
    .clk (clk_word),
    .rst (word_rst_b),
    .in  ({prbs_select_b, prbs_enable_b}),
    .out (prbs_control_b)
  );

  prbs_check u_prbs_check_b (
    .clk         (clk_word),
    .rst         (word_rst_b),
    .enable      (prbs_control_b[0]),
    .select      (prbs_control_b[1]),
    .word        (word_b),
    .valid       (valid_b),
    .error_count (prbs_errors_b)
  );

  // The error counts cross only for a read of any, which waits for them.
  sync_fetch #(.WIDTH(64)) u_error_counts (
    .source_clk     (clk_word),
    .source_rst     (word_rst),
    .source_value   ({prbs_errors_b, window_errors_b, prbs_errors, window_errors}),
    .target_clk     (ref_clk),
    .target_rst     (ref_rst),
    .target_fetch   (count_fetch),
    .target_waiting (count_waiting),
    .target_value   ({prbs_errors_synced_b, window_errors_synced_b, prbs_errors_synced, window_errors_synced})
  );

endmodule
