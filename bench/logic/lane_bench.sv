// All logic against a ring clock set by the cocotb test and two sampler banks of known offsets.
`timescale 1fs/1fs
module lane_bench;
  localparam longint FIRST_EDGE_FS = 1_000_001;

  logic        ref_clk = 1'b0;
  logic        clk_r   = 1'b0;
  logic        reset   = 1'b0;   // raised by the test, so that every asynchronous reset sees an edge
  logic [63:0] period_fs = 64'd2_000_000;   // ring period, written by the test
  logic        ring_stopped = 1'b0;         // ring that never starts

  // APB
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr;

  // LANE
  logic [9:0]  d = '0;
  logic [9:0]  d_b = '0;
  logic [3:0]  band;
  logic [8:0]  fine;
  logic [59:0] trim, trim_b;
  logic        cal_en, bias_en, en, lane_on, lane_on_b;
  logic        clk_word;
  logic [15:0] word, word_b;
  logic        valid, valid_b;

  always #4_000_000 ref_clk = ~ref_clk;

  // RING
  // Runs only while en is high, as the ring's start-up clamp does, and starts start_fs after en
  // rises.
  logic [63:0] cycle_fs;
  logic [63:0] start_fs = '0;
  logic        running  = 1'b0;

  initial begin
    #(FIRST_EDGE_FS);
    forever begin
      if (!running) begin
        wait (en && !ring_stopped);
        #(start_fs);
      end
      cycle_fs = period_fs;
      clk_r = 1'b1;
      #(cycle_fs / 2);
      clk_r = 1'b0;
      #(cycle_fs - cycle_fs / 2);
      running = en && !ring_stopped;
    end
  end

  // SAMPLERS
  // In calibration, and for restart_fs after cal_en falls while the CTLE's first stage starts
  // again, a decision is 1 when offset - step * (trim - 32) plus noise of 1 mV rms is above 0.
  // Otherwise, with data_on, every bit of a PRBS7 stream is five samples, and inject flips the next bit.
  // Lane b has its own offsets, noise and stream, and its samplers give 0 while lane_on_b is low.
  logic [319:0] offsets_uv   = '0;        // ten signed 32-bit offsets in uV
  logic [319:0] offsets_b_uv = '0;
  logic [31:0]  step_uv      = 32'd2500;
  logic         inject       = 1'b0;
  logic         inject_b     = 1'b0;
  logic         data_on      = 1'b0;      // d stays 0 outside calibration unless set
  integer       seed         = 1;
  integer       seed_b       = 2;
  logic [6:0]   prbs         = 7'h7f;
  logic [6:0]   prbs_b       = 7'h35;
  int           injected     = 0;
  int           injected_b   = 0;
  logic [63:0]  restart_fs   = '0;
  logic         restarting   = 1'b0;
  logic         front_off;                // the samplers see zero differential

  always @(negedge cal_en)
    if (restart_fs != 0) begin
      restarting = 1'b1;
      #(restart_fs);
      restarting = 1'b0;
    end

  assign front_off = cal_en || restarting;

  function automatic logic next_bit();
    logic value;
    value = prbs[6] ^ prbs[5];
    prbs  = {prbs[5:0], value};
    if (inject) begin
      inject   = 1'b0;
      injected = injected + 1;
      return ~value;
    end
    return value;
  endfunction

  function automatic logic next_bit_b();
    logic value;
    value  = prbs_b[6] ^ prbs_b[5];
    prbs_b = {prbs_b[5:0], value};
    if (inject_b) begin
      inject_b   = 1'b0;
      injected_b = injected_b + 1;
      return ~value;
    end
    return value;
  endfunction

  always @(negedge clk_r) begin
    if (!lane_on_b) d_b <= '0;
    else if (front_off) begin
      for (int k = 0; k < 10; k++) begin
        int level;
        level = $signed(offsets_b_uv[32 * k +: 32]) - $signed(step_uv) * (int'(trim_b[6 * k +: 6]) - 32)
                + $dist_normal(seed_b, 0, 1000);
        d_b[k] <= level > 0;
      end
    end else if (data_on) begin
      logic first, second;
      first  = next_bit_b();
      second = next_bit_b();
      d_b <= {{5{second}}, {5{first}}};
    end else d_b <= '0;
  end

  always @(negedge clk_r) begin
    if (front_off) begin
      for (int k = 0; k < 10; k++) begin
        int level;
        level = $signed(offsets_uv[32 * k +: 32]) - $signed(step_uv) * (int'(trim[6 * k +: 6]) - 32)
                + $dist_normal(seed, 0, 1000);
        d[k] <= level > 0;
      end
    end else if (data_on) begin
      logic first, second;
      first  = next_bit();
      second = next_bit();
      d <= {{5{second}}, {5{first}}};
    end else d <= '0;
  end

  // ACTIVITY
  // A test raises record once to dump rx_digital's switching into activity.vcd, and lowers it
  // to stop. Icarus takes one $dumpvars a run.
  logic record = 1'b0;

  always @(posedge record) begin
    $dumpfile("activity.vcd");
    $dumpvars(0, u_rx);
  end

  always @(negedge record) begin
    $dumpflush;
    $dumpoff;
  end

  rx_digital u_rx (
    .ref_clk, .reset,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .clk_r, .d, .d_b, .band, .fine, .trim, .trim_b, .cal_en, .bias_en, .en, .lane_on, .lane_on_b,
    .clk_word, .word, .valid, .word_b, .valid_b
  );
endmodule
