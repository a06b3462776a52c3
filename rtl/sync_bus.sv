// Handshake crossing of a multi-bit value, sampled again as soon as the last copy is taken.
module sync_bus #(
  parameter int               WIDTH       = 16,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  logic             source_clk,
  input  logic             source_rst,
  input  logic [WIDTH-1:0] source_value,
  input  logic             target_clk,
  input  logic             target_rst,
  output logic [WIDTH-1:0] target_value
);

  // SOURCE
  logic             request;
  logic             acknowledge_synced;
  logic [WIDTH-1:0] held;

  always_ff @(posedge source_clk or posedge source_rst)
    if (source_rst) begin
      request <= 1'b0;
      held    <= RESET_VALUE;
    end else if (request == acknowledge_synced) begin
      held    <= source_value;
      request <= ~request;
    end

  // TARGET
  // held is stable from the toggle of request until acknowledge returns, so it is taken whole.
  logic request_synced;
  logic acknowledge;

  sync_level u_request (.clk(target_clk), .rst(target_rst), .in(request), .out(request_synced));

  always_ff @(posedge target_clk or posedge target_rst)
    if (target_rst) begin
      acknowledge  <= 1'b0;
      target_value <= RESET_VALUE;
    end else if (request_synced != acknowledge) begin
      acknowledge  <= request_synced;
      target_value <= held;
    end

  sync_level u_acknowledge (.clk(source_clk), .rst(source_rst), .in(acknowledge), .out(acknowledge_synced));

endmodule
