// Handshake crossings of a multi-bit value, pushed while the source runs or fetched by the target.
module sync_bus #(
  parameter int               WIDTH       = 16,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  logic             source_clk,
  input  logic             source_rst,
  input  logic             source_run,     // high on both sides of every edge that changes the value
  input  logic [WIDTH-1:0] source_value,   // RESET_VALUE while source_rst is high
  input  logic             target_clk,
  input  logic             target_rst,
  output logic [WIDTH-1:0] target_value
);

  // SOURCE
  // While source_run is high, held takes the value again as soon as the last copy is taken, and
  // once more after source_run falls. Both sides stop once that copy is acknowledged.
  logic             source_on;
  logic             source_gated;
  logic             request;
  logic             pending;
  logic             acknowledge_synced;
  logic [WIDTH-1:0] held;

  always_ff @(posedge source_clk or posedge source_rst)
    if (source_rst) source_on <= 1'b0;
    else            source_on <= source_run || pending || request != acknowledge_synced;

  clock_gate u_source_gate (.clk(source_clk), .enable(source_on), .gated(source_gated));

  always_ff @(posedge source_gated or posedge source_rst)
    if (source_rst) begin
      request <= 1'b0;
      pending <= 1'b0;
      held    <= RESET_VALUE;
    end else if (request == acknowledge_synced && (pending || source_run)) begin
      held    <= source_value;
      request <= ~request;
      pending <= source_run;
    end else if (source_run) pending <= 1'b1;

  // TARGET
  // held is stable from the toggle of request until acknowledge returns, so it is taken whole.
  // The target clocks while the source does, seen through two flip-flops. While the source is
  // held in reset the target holds the reset value too, which is then the source's value, and
  // both sides of the handshake start again together.
  logic target_on;
  logic target_gated;
  logic running;
  logic target_clear;
  logic request_synced;
  logic acknowledge;

  sync_level u_target_on (.clk(target_clk), .rst(target_rst), .in(source_on), .out(target_on));
  sync_level u_running (.clk(target_clk), .rst(target_rst), .in(!source_rst), .out(running));

  assign target_clear = target_rst || !running;

  clock_gate u_target_gate (.clk(target_clk), .enable(target_on), .gated(target_gated));

  sync_level u_request (.clk(target_gated), .rst(target_clear), .in(request), .out(request_synced));

  always_ff @(posedge target_gated or posedge target_clear)
    if (target_clear) begin
      acknowledge  <= 1'b0;
      target_value <= RESET_VALUE;
    end else if (request_synced != acknowledge) begin
      acknowledge  <= request_synced;
      target_value <= held;
    end

  sync_level u_acknowledge (.clk(source_gated), .rst(source_rst), .in(acknowledge), .out(acknowledge_synced));

endmodule

// The target asks for each value, and the source samples it only then.
module sync_fetch #(
  parameter int               WIDTH       = 16,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  logic             source_clk,
  input  logic             source_rst,
  input  logic [WIDTH-1:0] source_value,
  input  logic             target_clk,
  input  logic             target_rst,
  input  logic             target_fetch,     // one cycle: sample the value after this edge
  output logic             target_waiting,   // until that value is in target_value
  output logic [WIDTH-1:0] target_value
);

  // SOURCE
  // Each toggle of fetch is answered by one sample of the value and a toggle of echo. held is
  // then stable until the next toggle of fetch.
  logic             fetch;
  logic             fetch_synced;
  logic             source_on;
  logic             source_gated;
  logic             echo;
  logic [WIDTH-1:0] held;

  sync_level u_fetch (.clk(source_clk), .rst(source_rst), .in(fetch), .out(fetch_synced));

  always_ff @(posedge source_clk or posedge source_rst)
    if (source_rst) source_on <= 1'b0;
    else            source_on <= fetch_synced != echo;

  clock_gate u_source_gate (.clk(source_clk), .enable(source_on), .gated(source_gated));

  always_ff @(posedge source_gated or posedge source_rst)
    if (source_rst) begin
      echo <= 1'b0;
      held <= RESET_VALUE;
    end else if (echo != fetch_synced) begin
      echo <= fetch_synced;
      held <= source_value;
    end

  // TARGET
  // A source held in reset answers nothing, and its value is then the reset value. fetch follows
  // the source's reset state meanwhile, so that both toggles agree once it is released.
  logic echo_synced;
  logic running;
  logic arrived;
  logic target_gated;

  sync_level u_echo (.clk(target_clk), .rst(target_rst), .in(echo), .out(echo_synced));
  sync_level u_running (.clk(target_clk), .rst(target_rst), .in(!source_rst), .out(running));

  assign arrived = !running || echo_synced == fetch;

  always_ff @(posedge target_clk or posedge target_rst)
    if (target_rst) begin
      fetch          <= 1'b0;
      target_waiting <= 1'b0;
    end else begin
      if (!running)          fetch <= 1'b0;
      else if (target_fetch) fetch <= ~fetch;
      if (target_fetch)      target_waiting <= 1'b1;
      else if (arrived)      target_waiting <= 1'b0;
    end

  clock_gate u_target_gate (.clk(target_clk), .enable(target_waiting), .gated(target_gated));

  always_ff @(posedge target_gated or posedge target_rst)
    if (target_rst)   target_value <= RESET_VALUE;
    else if (arrived) target_value <= running ? held : RESET_VALUE;

endmodule
