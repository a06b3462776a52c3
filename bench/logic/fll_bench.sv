// Frequency loop alone against a ring clock whose period the cocotb test sets.
`timescale 1fs/1fs
module fll_bench;
  // The test raises clock_on on a ref_clk edge. The first clk_word edge comes an odd number of
  // femtoseconds later and every period is even, so that no edge of clk_word meets one of ref_clk.
  localparam longint FIRST_EDGE_FS = 24_000_001;

  logic        ref_clk  = 1'b0;
  logic        clk_word = 1'b0;
  logic        rst      = 1'b0;
  logic        word_rst = 1'b0;
  logic        clock_on = 1'b0;
  logic        enable   = 1'b0;
  logic        hold     = 1'b0;
  logic        keep     = 1'b0;
  logic        check    = 1'b0;
  logic [63:0] period_fs = 64'd8_000_000;
  logic [3:0]  band;
  logic [8:0]  fine;
  logic        locked;
  logic        lost;
  logic [2:0]  state;
  logic [15:0] count;

  always #4_000_000 ref_clk = ~ref_clk;

  // CLK_WORD
  // The period is read at each rising edge and holds for that whole cycle.
  logic [63:0] cycle_fs;

  always begin
    wait (clock_on);
    #(FIRST_EDGE_FS);
    while (clock_on) begin
      cycle_fs = period_fs;
      clk_word = 1'b1;
      #(cycle_fs / 2);
      clk_word = 1'b0;
      #(cycle_fs - cycle_fs / 2);
    end
  end

  fll u_fll (.ref_clk, .rst, .clk_word, .word_rst, .enable, .hold, .keep, .check, .band, .fine, .locked,
             .lost, .state, .count);
endmodule
