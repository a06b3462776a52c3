module rx_digital (clk_r,
    d,
    word);
 input clk_r;
 input [1:0] d;
 output word;

 wire root;
 wire half;
 wire \u_path.u_deser.count[0] ;
 wire _01_;
 wire _02_;
 wire clknet_half;

 sky130_fd_sc_hd__clkbuf_4 clkbuf_0_clk_r (.A(clk_r),
    .X(root));
 sky130_fd_sc_hd__bufinv_16 clkload0 (.A(root));
 sky130_fd_sc_hd__dfxtp_1 \u_path.u_deser.count[0]$_DFF_P_  (.D(_01_),
    .Q(\u_path.u_deser.count[0] ),
    .CLK(root));
 sky130_fd_sc_hd__inv_1 _10_ (.A(\u_path.u_deser.count[0] ),
    .Y(_01_));
 sky130_fd_sc_hd__dfstp_1 \u_path.u_deser.clk_half$_DFF_PP1_  (.D(_01_),
    .Q(half),
    .SET_B(d[1]),
    .CLK(root));
 sky130_fd_sc_hd__buf_4 rx_clock_half_buffer (.A(half),
    .X(clknet_half));
 sky130_fd_sc_hd__xor2_1 _11_ (.A(d[0]),
    .B(d[1]),
    .X(_02_));
 sky130_fd_sc_hd__dfrtp_1 \u_fll.word_lower[0]$_DFF_PP0_  (.D(_02_),
    .Q(word),
    .RESET_B(d[1]),
    .CLK(clknet_half));
 sky130_fd_sc_hd__buf_1 _12_ (.A(word),
    .X(word_copy));
endmodule
