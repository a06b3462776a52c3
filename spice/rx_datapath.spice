.subckt rx_datapath padp padn vbn
+ trim[59] trim[58] trim[57] trim[56] trim[55] trim[54] trim[53] trim[52] trim[51] trim[50] trim[49] trim[48] trim[47] trim[46] trim[45] trim[44] trim[43] trim[42] trim[41] trim[40] trim[39] trim[38] trim[37] trim[36] trim[35] trim[34] trim[33] trim[32] trim[31] trim[30] trim[29] trim[28] trim[27] trim[26] trim[25] trim[24] trim[23] trim[22] trim[21] trim[20] trim[19] trim[18] trim[17] trim[16] trim[15] trim[14] trim[13] trim[12] trim[11] trim[10] trim[9] trim[8] trim[7] trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0]
+ cal_en on ph[9] ph[8] ph[7] ph[6] ph[5] ph[4] ph[3] ph[2] ph[1] ph[0]
+ d[9] d[8] d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] clk_r vdd vss
* FRONT END
xterm padp padn vcm on vdd vss rx_term
xctle padp padn outp outn vbn cal_en on vdd vss ctle

* CLOCK BUFFERS
* Every ring node drives one sampling buffer and one second buffer, so all ten phases see equal loads.
xsample_clock0 ph[0] ph[5] on clock_sample[0] vdd vss clkbuf
xsample_clock1 ph[1] ph[6] on clock_sample[1] vdd vss clkbuf
xsample_clock2 ph[2] ph[7] on clock_sample[2] vdd vss clkbuf
xsample_clock3 ph[3] ph[8] on clock_sample[3] vdd vss clkbuf
xsample_clock4 ph[4] ph[9] on clock_sample[4] vdd vss clkbuf
xsample_clock5 ph[5] ph[0] on clock_sample[5] vdd vss clkbuf
xsample_clock6 ph[6] ph[1] on clock_sample[6] vdd vss clkbuf
xsample_clock7 ph[7] ph[2] on clock_sample[7] vdd vss clkbuf
xsample_clock8 ph[8] ph[3] on clock_sample[8] vdd vss clkbuf
xsample_clock9 ph[9] ph[4] on clock_sample[9] vdd vss clkbuf
xretime_clock0 ph[0] ph[5] on clk_r vdd vss clkbuf
xretime_clock1 ph[1] ph[6] on clock_retime[1] vdd vss clkbuf
xretime_clock2 ph[2] ph[7] on clock_retime[2] vdd vss clkbuf
xretime_clock3 ph[3] ph[8] on clock_retime[3] vdd vss clkbuf
xretime_clock4 ph[4] ph[9] on clock_retime[4] vdd vss clkbuf
xretime_clock5 ph[5] ph[0] on clock_retime[5] vdd vss clkbuf
xretime_clock6 ph[6] ph[1] on clock_retime[6] vdd vss clkbuf
xretime_clock7 ph[7] ph[2] on clock_retime[7] vdd vss clkbuf
xretime_clock8 ph[8] ph[3] on clock_retime[8] vdd vss clkbuf
xretime_clock9 ph[9] ph[4] on clock_retime[9] vdd vss clkbuf

* SAMPLERS
xsampler0 outp outn clock_sample[0] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] q[0] qb[0] vdd vss sampler
xsampler1 outp outn clock_sample[1] trim[11] trim[10] trim[9] trim[8] trim[7] trim[6] q[1] qb[1] vdd vss sampler
xsampler2 outp outn clock_sample[2] trim[17] trim[16] trim[15] trim[14] trim[13] trim[12] q[2] qb[2] vdd vss sampler
xsampler3 outp outn clock_sample[3] trim[23] trim[22] trim[21] trim[20] trim[19] trim[18] q[3] qb[3] vdd vss sampler
xsampler4 outp outn clock_sample[4] trim[29] trim[28] trim[27] trim[26] trim[25] trim[24] q[4] qb[4] vdd vss sampler
xsampler5 outp outn clock_sample[5] trim[35] trim[34] trim[33] trim[32] trim[31] trim[30] q[5] qb[5] vdd vss sampler
xsampler6 outp outn clock_sample[6] trim[41] trim[40] trim[39] trim[38] trim[37] trim[36] q[6] qb[6] vdd vss sampler
xsampler7 outp outn clock_sample[7] trim[47] trim[46] trim[45] trim[44] trim[43] trim[42] q[7] qb[7] vdd vss sampler
xsampler8 outp outn clock_sample[8] trim[53] trim[52] trim[51] trim[50] trim[49] trim[48] q[8] qb[8] vdd vss sampler
xsampler9 outp outn clock_sample[9] trim[59] trim[58] trim[57] trim[56] trim[55] trim[54] q[9] qb[9] vdd vss sampler

* RETIMER
* Samples 0 to 4 move on phase 7 and samples 5 to 9 on phase 2, then all ten on phase 5,
* so d changes on the falling edge of clk_r (phase 0).
xgroup_a0 q[0] clock_retime[7] early[0] vdd vss retime_ff
xgroup_a1 q[1] clock_retime[7] early[1] vdd vss retime_ff
xgroup_a2 q[2] clock_retime[7] early[2] vdd vss retime_ff
xgroup_a3 q[3] clock_retime[7] early[3] vdd vss retime_ff
xgroup_a4 q[4] clock_retime[7] early[4] vdd vss retime_ff
xgroup_b5 q[5] clock_retime[2] early[5] vdd vss retime_ff
xgroup_b6 q[6] clock_retime[2] early[6] vdd vss retime_ff
xgroup_b7 q[7] clock_retime[2] early[7] vdd vss retime_ff
xgroup_b8 q[8] clock_retime[2] early[8] vdd vss retime_ff
xgroup_b9 q[9] clock_retime[2] early[9] vdd vss retime_ff
xalign0 early[0] clock_retime[5] d[0] vdd vss retime_ff
xalign1 early[1] clock_retime[5] d[1] vdd vss retime_ff
xalign2 early[2] clock_retime[5] d[2] vdd vss retime_ff
xalign3 early[3] clock_retime[5] d[3] vdd vss retime_ff
xalign4 early[4] clock_retime[5] d[4] vdd vss retime_ff
xalign5 early[5] clock_retime[5] d[5] vdd vss retime_ff
xalign6 early[6] clock_retime[5] d[6] vdd vss retime_ff
xalign7 early[7] clock_retime[5] d[7] vdd vss retime_ff
xalign8 early[8] clock_retime[5] d[8] vdd vss retime_ff
xalign9 early[9] clock_retime[5] d[9] vdd vss retime_ff
* clk_r is phase 0's second buffer, and phases 1, 3, 4, 6, 8 and 9 drive dummy loads

* WIRE ESTIMATES
xlane_wires outp outn clock_sample[0] clock_sample[1] clock_sample[2] clock_sample[3] clock_sample[4] clock_sample[5] clock_sample[6] clock_sample[7] clock_sample[8] clock_sample[9]
+ clock_retime[1] clock_retime[2] clock_retime[3] clock_retime[4] clock_retime[5] clock_retime[6] clock_retime[7] clock_retime[8] clock_retime[9]
+ q[0] q[1] q[2] q[3] q[4] q[5] q[6] q[7] q[8] q[9] early[0] early[1] early[2] early[3] early[4] early[5] early[6] early[7] early[8] early[9] d[9] d[8] d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] clk_r vss lane_wires
.ends rx_datapath


.subckt lane_wires outp outn clock_sample[0] clock_sample[1] clock_sample[2] clock_sample[3] clock_sample[4] clock_sample[5] clock_sample[6] clock_sample[7] clock_sample[8] clock_sample[9]
+ clock_retime[1] clock_retime[2] clock_retime[3] clock_retime[4] clock_retime[5] clock_retime[6] clock_retime[7] clock_retime[8] clock_retime[9]
+ q[0] q[1] q[2] q[3] q[4] q[5] q[6] q[7] q[8] q[9] early[0] early[1] early[2] early[3] early[4] early[5] early[6] early[7] early[8] early[9] d[9] d[8] d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] clk_r vss
* CTLE output runs along the ten samplers
cout_p outp vss 30f
cout_n outn vss 30f
* one buffer to one sampler
csample0 clock_sample[0] vss 5f
csample1 clock_sample[1] vss 5f
csample2 clock_sample[2] vss 5f
csample3 clock_sample[3] vss 5f
csample4 clock_sample[4] vss 5f
csample5 clock_sample[5] vss 5f
csample6 clock_sample[6] vss 5f
csample7 clock_sample[7] vss 5f
csample8 clock_sample[8] vss 5f
csample9 clock_sample[9] vss 5f
* phase 5 spans all ten flip-flops, phases 2 and 7 five, the rest dummies
cretime1 clock_retime[1] vss 8f
cretime2 clock_retime[2] vss 8f
cretime3 clock_retime[3] vss 8f
cretime4 clock_retime[4] vss 8f
cretime5 clock_retime[5] vss 12f
cretime6 clock_retime[6] vss 8f
cretime7 clock_retime[7] vss 8f
cretime8 clock_retime[8] vss 8f
cretime9 clock_retime[9] vss 8f
* sampler to first flip-flop, then to second
cq0 q[0] vss 3f
cq1 q[1] vss 3f
cq2 q[2] vss 3f
cq3 q[3] vss 3f
cq4 q[4] vss 3f
cq5 q[5] vss 3f
cq6 q[6] vss 3f
cq7 q[7] vss 3f
cq8 q[8] vss 3f
cq9 q[9] vss 3f
cearly0 early[0] vss 3f
cearly1 early[1] vss 3f
cearly2 early[2] vss 3f
cearly3 early[3] vss 3f
cearly4 early[4] vss 3f
cearly5 early[5] vss 3f
cearly6 early[6] vss 3f
cearly7 early[7] vss 3f
cearly8 early[8] vss 3f
cearly9 early[9] vss 3f
* retimer to the logic
cd0 d[0] vss 5f
cd1 d[1] vss 5f
cd2 d[2] vss 5f
cd3 d[3] vss 5f
cd4 d[4] vss 5f
cd5 d[5] vss 5f
cd6 d[6] vss 5f
cd7 d[7] vss 5f
cd8 d[8] vss 5f
cd9 d[9] vss 5f
cclk_r clk_r vss 20f
.ends lane_wires
