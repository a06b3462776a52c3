.subckt rx_clock iref band[3] band[2] band[1] band[0]
+ fine[8] fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0]
+ bias_en en vbn ph[9] ph[8] ph[7] ph[6] ph[5] ph[4] ph[3] ph[2] ph[1] ph[0] vdd vss
* The bias has its own enable: bring-up turns it on first and releases the ring only after the
* bias wait, because the starving DAC takes hundreds of ns to settle and a ring released before
* its current exists can stall near its balanced point.
xbias iref vbn vbp_dac bias_en vdd vss bias
xdac band[3] band[2] band[1] band[0] fine[8] fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] vbp_dac vbp_ring vbn_ring vdd vss ring_dac
xring vbp_ring vbn_ring en ph[9] ph[8] ph[7] ph[6] ph[5] ph[4] ph[3] ph[2] ph[1] ph[0] vdd vss ring
xring_wires ph[9] ph[8] ph[7] ph[6] ph[5] ph[4] ph[3] ph[2] ph[1] ph[0] vss ring_wires
.ends rx_clock

.subckt ring_wires ph[9] ph[8] ph[7] ph[6] ph[5] ph[4] ph[3] ph[2] ph[1] ph[0] vss
* The ring's own wiring is in its extraction. These are the runs from each port to its clock
* buffers, about 15 um of met2 a phase to lane a's and another 15 um to lane b's on the far side of
* the ring.
cwire0 ph[0] vss 4f
cwire1 ph[1] vss 4f
cwire2 ph[2] vss 4f
cwire3 ph[3] vss 4f
cwire4 ph[4] vss 4f
cwire5 ph[5] vss 4f
cwire6 ph[6] vss 4f
cwire7 ph[7] vss 4f
cwire8 ph[8] vss 4f
cwire9 ph[9] vss 4f
.ends ring_wires
