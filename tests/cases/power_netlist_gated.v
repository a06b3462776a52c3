module rx_digital (clk_r,
    ref_clk,
    d,
    word);
 input clk_r;
 input ref_clk;
 input [1:0] d;
 output word;

 wire root;
 wire cal_run;
 wire cal_enable;
 wire gclk_cal;
 wire gclk_cal_tree;
 wire gclk_prbs;
 wire gclk_idle;
 wire _01_;
 wire shadow;
 wire count;

 sky130_fd_sc_hd__clkbuf_4 clkbuf_0_clk_r (.A(clk_r),
    .X(root));
 sky130_fd_sc_hd__dfxtp_1 \u_offset_cal.run$_DFF_P_  (.D(d[0]),
    .Q(cal_run),
    .CLK(root));
 sky130_fd_sc_hd__nand2_1 _20_ (.A(cal_run),
    .B(d[1]),
    .Y(cal_enable));
 sky130_fd_sc_hd__dlclkp_1 \u_offset_cal.u_gate.u_cell  (.CLK(root),
    .GATE(cal_enable),
    .GCLK(gclk_cal));
 sky130_fd_sc_hd__clkbuf_2 clkbuf_1_0_gclk_cal (.A(gclk_cal),
    .X(gclk_cal_tree));
 sky130_fd_sc_hd__dfxtp_1 \u_offset_cal.trim[0]$_DFF_P_  (.D(_01_),
    .Q(word),
    .CLK(gclk_cal_tree));
 sky130_fd_sc_hd__dfxtp_1 \u_offset_cal.trim[1]$_DFF_P_  (.D(d[1]),
    .Q(_01_),
    .CLK(gclk_cal_tree));
 sky130_fd_sc_hd__dfxtp_1 \u_regs.shadow[0]$_DFF_P_  (.D(d[0]),
    .Q(shadow),
    .CLK(gclk_cal_tree));
 sky130_fd_sc_hd__dlclkp_1 \u_prbs_check.u_gate.u_cell  (.CLK(gclk_cal_tree),
    .GATE(d[1]),
    .GCLK(gclk_prbs));
 sky130_fd_sc_hd__dfrtp_1 \u_prbs_check.count[0]$_DFF_PP0_  (.D(d[0]),
    .Q(count),
    .RESET_B(d[1]),
    .CLK(gclk_prbs));
 sky130_fd_sc_hd__dlclkp_1 \u_regs.u_gate.u_cell  (.CLK(ref_clk),
    .GATE(d[0]),
    .GCLK(gclk_idle));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
endmodule
