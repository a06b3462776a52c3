.subckt rx_lane padp padn iref band[3] band[2] band[1] band[0]
+ fine[8] fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0]
+ trim[59] trim[58] trim[57] trim[56] trim[55] trim[54] trim[53] trim[52] trim[51] trim[50] trim[49] trim[48] trim[47] trim[46] trim[45] trim[44] trim[43] trim[42] trim[41] trim[40] trim[39] trim[38] trim[37] trim[36] trim[35] trim[34] trim[33] trim[32] trim[31] trim[30] trim[29] trim[28] trim[27] trim[26] trim[25] trim[24] trim[23] trim[22] trim[21] trim[20] trim[19] trim[18] trim[17] trim[16] trim[15] trim[14] trim[13] trim[12] trim[11] trim[10] trim[9] trim[8] trim[7] trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0]
+ cal_en bias_en en lane_on d[9] d[8] d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] clk_r vdd vss
* CLOCK
xclock iref band[3] band[2] band[1] band[0]
+ fine[8] fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0]
+ bias_en en vbn ph[9] ph[8] ph[7] ph[6] ph[5] ph[4] ph[3] ph[2] ph[1] ph[0] vdd vss rx_clock

* LANE A
xlane padp padn vbn
+ trim[59] trim[58] trim[57] trim[56] trim[55] trim[54] trim[53] trim[52] trim[51] trim[50] trim[49] trim[48] trim[47] trim[46] trim[45] trim[44] trim[43] trim[42] trim[41] trim[40] trim[39] trim[38] trim[37] trim[36] trim[35] trim[34] trim[33] trim[32] trim[31] trim[30] trim[29] trim[28] trim[27] trim[26] trim[25] trim[24] trim[23] trim[22] trim[21] trim[20] trim[19] trim[18] trim[17] trim[16] trim[15] trim[14] trim[13] trim[12] trim[11] trim[10] trim[9] trim[8] trim[7] trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0]
+ cal_en lane_on ph[9] ph[8] ph[7] ph[6] ph[5] ph[4] ph[3] ph[2] ph[1] ph[0]
+ d[9] d[8] d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] clk_r vdd vss rx_datapath

* LANE B LOAD
* Lane b's twenty buffers stay on the ring, held off, so that the ring runs on the load it has in
* rx_lane2 and the ring's tables from the ring bench hold here.
xidle_sample_clock0 ph[0] ph[5] vss idle_sample[0] vdd vss clkbuf
xidle_sample_clock1 ph[1] ph[6] vss idle_sample[1] vdd vss clkbuf
xidle_sample_clock2 ph[2] ph[7] vss idle_sample[2] vdd vss clkbuf
xidle_sample_clock3 ph[3] ph[8] vss idle_sample[3] vdd vss clkbuf
xidle_sample_clock4 ph[4] ph[9] vss idle_sample[4] vdd vss clkbuf
xidle_sample_clock5 ph[5] ph[0] vss idle_sample[5] vdd vss clkbuf
xidle_sample_clock6 ph[6] ph[1] vss idle_sample[6] vdd vss clkbuf
xidle_sample_clock7 ph[7] ph[2] vss idle_sample[7] vdd vss clkbuf
xidle_sample_clock8 ph[8] ph[3] vss idle_sample[8] vdd vss clkbuf
xidle_sample_clock9 ph[9] ph[4] vss idle_sample[9] vdd vss clkbuf
xidle_retime_clock0 ph[0] ph[5] vss idle_retime[0] vdd vss clkbuf
xidle_retime_clock1 ph[1] ph[6] vss idle_retime[1] vdd vss clkbuf
xidle_retime_clock2 ph[2] ph[7] vss idle_retime[2] vdd vss clkbuf
xidle_retime_clock3 ph[3] ph[8] vss idle_retime[3] vdd vss clkbuf
xidle_retime_clock4 ph[4] ph[9] vss idle_retime[4] vdd vss clkbuf
xidle_retime_clock5 ph[5] ph[0] vss idle_retime[5] vdd vss clkbuf
xidle_retime_clock6 ph[6] ph[1] vss idle_retime[6] vdd vss clkbuf
xidle_retime_clock7 ph[7] ph[2] vss idle_retime[7] vdd vss clkbuf
xidle_retime_clock8 ph[8] ph[3] vss idle_retime[8] vdd vss clkbuf
xidle_retime_clock9 ph[9] ph[4] vss idle_retime[9] vdd vss clkbuf
.ends rx_lane
