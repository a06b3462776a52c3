// Integrated clock gate: the library's latch and AND, with a behavioural copy for simulation.
module clock_gate (
  input  logic clk,
  input  logic enable,        // a register of the gated clock's domain
  output logic gated
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 u_cell (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
  // The latch is open while clk is low, so enable may change anywhere in the cycle before the
  // rising edge and the gated clock never carries a runt.
  logic open;

  always_latch
    if (!clk) open = enable;

  assign gated = clk && open;
`endif

endmodule
