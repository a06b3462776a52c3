.subckt rx_lane2 padp padn padp_b padn_b iref band[3] band[2] band[1] band[0]
+ fine[8] fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0]
+ trim[59] trim[58] trim[57] trim[56] trim[55] trim[54] trim[53] trim[52] trim[51] trim[50] trim[49] trim[48] trim[47] trim[46] trim[45] trim[44] trim[43] trim[42] trim[41] trim[40] trim[39] trim[38] trim[37] trim[36] trim[35] trim[34] trim[33] trim[32] trim[31] trim[30] trim[29] trim[28] trim[27] trim[26] trim[25] trim[24] trim[23] trim[22] trim[21] trim[20] trim[19] trim[18] trim[17] trim[16] trim[15] trim[14] trim[13] trim[12] trim[11] trim[10] trim[9] trim[8] trim[7] trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0]
+ trim_b[59] trim_b[58] trim_b[57] trim_b[56] trim_b[55] trim_b[54] trim_b[53] trim_b[52] trim_b[51] trim_b[50] trim_b[49] trim_b[48] trim_b[47] trim_b[46] trim_b[45] trim_b[44] trim_b[43] trim_b[42] trim_b[41] trim_b[40] trim_b[39] trim_b[38] trim_b[37] trim_b[36] trim_b[35] trim_b[34] trim_b[33] trim_b[32] trim_b[31] trim_b[30] trim_b[29] trim_b[28] trim_b[27] trim_b[26] trim_b[25] trim_b[24] trim_b[23] trim_b[22] trim_b[21] trim_b[20] trim_b[19] trim_b[18] trim_b[17] trim_b[16] trim_b[15] trim_b[14] trim_b[13] trim_b[12] trim_b[11] trim_b[10] trim_b[9] trim_b[8] trim_b[7] trim_b[6] trim_b[5] trim_b[4] trim_b[3] trim_b[2] trim_b[1] trim_b[0]
+ cal_en bias_en en lane_on lane_on_b d[9] d[8] d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0]
+ d_b[9] d_b[8] d_b[7] d_b[6] d_b[5] d_b[4] d_b[3] d_b[2] d_b[1] d_b[0] clk_r vdd vss
* CLOCK
xclock iref band[3] band[2] band[1] band[0]
+ fine[8] fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0]
+ bias_en en vbn ph[9] ph[8] ph[7] ph[6] ph[5] ph[4] ph[3] ph[2] ph[1] ph[0] vdd vss rx_clock

* LANE A
xlane padp padn vbn
+ trim[59] trim[58] trim[57] trim[56] trim[55] trim[54] trim[53] trim[52] trim[51] trim[50] trim[49] trim[48] trim[47] trim[46] trim[45] trim[44] trim[43] trim[42] trim[41] trim[40] trim[39] trim[38] trim[37] trim[36] trim[35] trim[34] trim[33] trim[32] trim[31] trim[30] trim[29] trim[28] trim[27] trim[26] trim[25] trim[24] trim[23] trim[22] trim[21] trim[20] trim[19] trim[18] trim[17] trim[16] trim[15] trim[14] trim[13] trim[12] trim[11] trim[10] trim[9] trim[8] trim[7] trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0]
+ cal_en lane_on ph[9] ph[8] ph[7] ph[6] ph[5] ph[4] ph[3] ph[2] ph[1] ph[0]
+ d[9] d[8] d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] clk_r vdd vss rx_datapath

* LANE B
* The logic takes clk_r from lane a alone. Lane b's phase-0 buffer drives its own retimer and
* a dummy of clk_r's load, so both lanes' buffers load the ring alike.
xlane_b padp_b padn_b vbn
+ trim_b[59] trim_b[58] trim_b[57] trim_b[56] trim_b[55] trim_b[54] trim_b[53] trim_b[52] trim_b[51] trim_b[50] trim_b[49] trim_b[48] trim_b[47] trim_b[46] trim_b[45] trim_b[44] trim_b[43] trim_b[42] trim_b[41] trim_b[40] trim_b[39] trim_b[38] trim_b[37] trim_b[36] trim_b[35] trim_b[34] trim_b[33] trim_b[32] trim_b[31] trim_b[30] trim_b[29] trim_b[28] trim_b[27] trim_b[26] trim_b[25] trim_b[24] trim_b[23] trim_b[22] trim_b[21] trim_b[20] trim_b[19] trim_b[18] trim_b[17] trim_b[16] trim_b[15] trim_b[14] trim_b[13] trim_b[12] trim_b[11] trim_b[10] trim_b[9] trim_b[8] trim_b[7] trim_b[6] trim_b[5] trim_b[4] trim_b[3] trim_b[2] trim_b[1] trim_b[0]
+ cal_en lane_on_b ph[9] ph[8] ph[7] ph[6] ph[5] ph[4] ph[3] ph[2] ph[1] ph[0]
+ d_b[9] d_b[8] d_b[7] d_b[6] d_b[5] d_b[4] d_b[3] d_b[2] d_b[1] d_b[0] clk_r_b vdd vss rx_datapath
* 10 fF like the logic's clock input
xclock_dummy_b clk_r_b vss sky130_fd_pr__cap_mim_m3_1 W=2.24 L=2.24 MF=1 m=1

* DECOUPLING
* 400 pF, m3 and m4 plates stacked over 0.1 mm2 beside the ring. Against the package's 1 nH it
* resonates near 250 MHz, below the ring's 500 MHz and the lanes' switching.
xdecap_m3 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=111 m=111
xdecap_m4 vdd vss sky130_fd_pr__cap_mim_m3_2 W=30 L=30 MF=111 m=111
.ends rx_lane2
