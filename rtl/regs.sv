// APB-lite register block on ref_clk.
module regs (
  input  logic        ref_clk,
  input  logic        rst,

  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,         // low while a read of an error count waits for it
  output logic        pslverr,

  // CONTROL
  output logic        enable,
  output logic        restart,
  output logic        pd,
  output logic        pd_b,
  output logic        prbs_enable,
  output logic        prbs_select,
  output logic        prbs_enable_b,
  output logic        prbs_select_b,
  output logic        band_override,
  output logic        fine_override,
  output logic        trim_override,
  output logic        trim_override_b,
  output logic [3:0]  override_band,
  output logic [8:0]  override_fine,
  output logic [59:0] override_trim,
  output logic [59:0] override_trim_b,

  // STATUS, all in the ref_clk domain already
  input  logic [2:0]  state,
  input  logic        locked,
  input  logic        lost_lock,
  input  logic [1:0]  cause,
  input  logic [9:0]  cal_fail,
  input  logic [9:0]  cal_fail_b,
  input  logic [3:0]  band,
  input  logic [8:0]  fine,
  input  logic [59:0] trim,
  input  logic [59:0] trim_b,
  input  logic [15:0] window_errors,
  input  logic [15:0] prbs_errors,
  input  logic [15:0] window_errors_b,
  input  logic [15:0] prbs_errors_b,
  input  logic [15:0] fll_count,
  input  logic [2:0]  fll_state,

  // ERROR COUNT FETCH
  output logic        count_fetch,    // setup phase of a read of either count
  input  logic        count_waiting   // until a count sampled after it has arrived
);

  localparam logic [7:0] CONTROL            = 8'h00;
  localparam logic [7:0] STATUS             = 8'h04;
  localparam logic [7:0] CODES              = 8'h08;
  localparam logic [7:0] OVERRIDE_CODES     = 8'h0c;
  localparam logic [7:0] TRIM_LOW           = 8'h10;
  localparam logic [7:0] TRIM_HIGH          = 8'h14;
  localparam logic [7:0] OVERRIDE_TRIM_LOW  = 8'h18;
  localparam logic [7:0] OVERRIDE_TRIM_HIGH = 8'h1c;
  localparam logic [7:0] WINDOW_ERRORS      = 8'h20;
  localparam logic [7:0] PRBS_ERRORS        = 8'h24;
  localparam logic [7:0] FLL_COUNT          = 8'h28;
  localparam logic [7:0] TRIM_B_LOW           = 8'h2c;
  localparam logic [7:0] TRIM_B_HIGH          = 8'h30;
  localparam logic [7:0] OVERRIDE_TRIM_B_LOW  = 8'h34;
  localparam logic [7:0] OVERRIDE_TRIM_B_HIGH = 8'h38;
  localparam logic [7:0] WINDOW_ERRORS_B      = 8'h3c;
  localparam logic [7:0] PRBS_ERRORS_B        = 8'h40;
  localparam logic [7:0] CAL_FAIL_B           = 8'h44;

  logic write;
  logic known;

  assign write = psel && penable && pwrite;

  always_comb
    case (paddr)
      CONTROL, STATUS, CODES, OVERRIDE_CODES, TRIM_LOW, TRIM_HIGH, OVERRIDE_TRIM_LOW,
      OVERRIDE_TRIM_HIGH, WINDOW_ERRORS, PRBS_ERRORS, FLL_COUNT, TRIM_B_LOW, TRIM_B_HIGH,
      OVERRIDE_TRIM_B_LOW, OVERRIDE_TRIM_B_HIGH, WINDOW_ERRORS_B, PRBS_ERRORS_B, CAL_FAIL_B: known = 1'b1;
      default: known = 1'b0;
    endcase

  // WRITE
  // The write registers clock only from the setup phase of a write to the edge after its access
  // phase, which clears restart. APB always puts a setup phase before the access phase.
  logic writing;
  logic write_clk;

  always_ff @(posedge ref_clk or posedge rst)
    if (rst) writing <= 1'b0;
    else     writing <= psel && pwrite;

  clock_gate u_gate (.clk(ref_clk), .enable(writing), .gated(write_clk));

  always_ff @(posedge write_clk or posedge rst)
    if (rst) begin
      enable          <= 1'b0;
      restart         <= 1'b0;
      pd              <= 1'b0;
      pd_b            <= 1'b0;
      prbs_enable     <= 1'b0;
      prbs_select     <= 1'b0;
      prbs_enable_b   <= 1'b0;
      prbs_select_b   <= 1'b0;
      band_override   <= 1'b0;
      fine_override   <= 1'b0;
      trim_override   <= 1'b0;
      trim_override_b <= 1'b0;
      override_band   <= 4'd8;
      override_fine   <= 9'd256;
      override_trim   <= {10{6'd32}};
      override_trim_b <= {10{6'd32}};
    end else begin
      restart <= 1'b0;
      if (write)
        case (paddr)
          CONTROL: begin
            enable          <= pwdata[0];
            restart         <= pwdata[1];
            pd              <= pwdata[2];
            pd_b            <= pwdata[3];
            prbs_enable     <= pwdata[4];
            prbs_select     <= pwdata[5];
            prbs_enable_b   <= pwdata[6];
            prbs_select_b   <= pwdata[7];
            band_override   <= pwdata[8];
            fine_override   <= pwdata[9];
            trim_override   <= pwdata[10];
            trim_override_b <= pwdata[11];
          end
          OVERRIDE_CODES: begin
            override_band <= pwdata[3:0];
            override_fine <= pwdata[16:8];
          end
          OVERRIDE_TRIM_LOW:  override_trim[29:0]  <= pwdata[29:0];
          OVERRIDE_TRIM_HIGH: override_trim[59:30] <= pwdata[29:0];
          OVERRIDE_TRIM_B_LOW:  override_trim_b[29:0]  <= pwdata[29:0];
          OVERRIDE_TRIM_B_HIGH: override_trim_b[59:30] <= pwdata[29:0];
          default: ;
        endcase
    end

  // READ
  // Read data and the error are taken at the end of the setup phase, from the address that APB
  // holds through both phases, so the access phase drives them straight from registers. They
  // hold until psel falls. The error counts cross only when read: the setup phase fetches a
  // count sampled after it, and pready holds the access phase until it has arrived.
  logic [31:0] read_value;
  logic        counting;

  assign count_fetch = psel && !penable && !pwrite && (paddr == WINDOW_ERRORS || paddr == PRBS_ERRORS
                                                      || paddr == WINDOW_ERRORS_B || paddr == PRBS_ERRORS_B);
  assign pready      = !counting;

  always_comb
    case (paddr)
      CONTROL:            read_value = {20'd0, trim_override_b, trim_override, fine_override, band_override,
                                        prbs_select_b, prbs_enable_b, prbs_select, prbs_enable,
                                        pd_b, pd, 1'b0, enable};
      STATUS:             read_value = {6'd0, cal_fail, 6'd0, cause, 2'd0, lost_lock, locked, 1'b0, state};
      CODES:              read_value = {15'd0, fine, 4'd0, band};
      OVERRIDE_CODES:     read_value = {15'd0, override_fine, 4'd0, override_band};
      TRIM_LOW:           read_value = {2'd0, trim[29:0]};
      TRIM_HIGH:          read_value = {2'd0, trim[59:30]};
      OVERRIDE_TRIM_LOW:  read_value = {2'd0, override_trim[29:0]};
      OVERRIDE_TRIM_HIGH: read_value = {2'd0, override_trim[59:30]};
      WINDOW_ERRORS:      read_value = {16'd0, window_errors};
      PRBS_ERRORS:        read_value = {16'd0, prbs_errors};
      FLL_COUNT:          read_value = {13'd0, fll_state, fll_count};
      TRIM_B_LOW:           read_value = {2'd0, trim_b[29:0]};
      TRIM_B_HIGH:          read_value = {2'd0, trim_b[59:30]};
      OVERRIDE_TRIM_B_LOW:  read_value = {2'd0, override_trim_b[29:0]};
      OVERRIDE_TRIM_B_HIGH: read_value = {2'd0, override_trim_b[59:30]};
      WINDOW_ERRORS_B:      read_value = {16'd0, window_errors_b};
      PRBS_ERRORS_B:        read_value = {16'd0, prbs_errors_b};
      CAL_FAIL_B:           read_value = {22'd0, cal_fail_b};
      default:            read_value = '0;
    endcase

  always_ff @(posedge ref_clk or posedge rst)
    if (rst) begin
      prdata   <= '0;
      pslverr  <= 1'b0;
      counting <= 1'b0;
    end else if (count_fetch) begin
      counting <= 1'b1;
      pslverr  <= 1'b0;
    end else if (counting) begin
      if (!count_waiting) begin
        prdata   <= read_value;
        counting <= 1'b0;
      end
    end else if (psel && !penable) begin
      prdata  <= read_value;
      pslverr <= !known;
    end else if (!psel) begin
      prdata  <= '0;
      pslverr <= 1'b0;
    end

endmodule
