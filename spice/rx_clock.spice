.subckt rx_clock iref band[3] band[2] band[1] band[0]
+ fine[8] fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0]
+ bias_en en vbn ph[9] ph[8] ph[7] ph[6] ph[5] ph[4] ph[3] ph[2] ph[1] ph[0] vdd vss
* The bias has its own enable: bring-up turns it on first and releases the ring only after the
* bias wait, because the starving DAC takes hundreds of ns to settle and a ring released before
* its current exists can stall near its balanced point.
xbias iref vbn vbp_dac bias_en vdd vss bias
xdac band[3] band[2] band[1] band[0] fine[8] fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] vbp_dac vbp_ring vbn_ring vdd vss ring_dac
* POWER-DOWN
* While bias_en is low the ring's starving gates are parked at their off rails, its start-up clamp
* is released and every phase is pulled low. The DAC's stopped outputs otherwise float on their
* decoupling. The clamp, holding ph[0] low and ph[5] high, drives about 200 uA through stage 1's
* pfets, which share vp1, and a released ring leaves its phases between the rails, where the clock
* buffers' first stages conduct. With every phase low no stage device has a supply to fight.
xpark bias_en en vbp_ring vbn_ring en_ring off vdd vss ring_park
xfloor off ph[9] ph[8] ph[7] ph[6] ph[5] ph[4] ph[3] ph[2] ph[1] ph[0] vss ring_floor
xring vbp_ring vbn_ring en_ring ph[9] ph[8] ph[7] ph[6] ph[5] ph[4] ph[3] ph[2] ph[1] ph[0] vdd vss ring
xring_wires ph[9] ph[8] ph[7] ph[6] ph[5] ph[4] ph[3] ph[2] ph[1] ph[0] vss ring_wires
.ends rx_clock

.subckt ring_park on en vbp vbn en_ring off vdd vss
* Minimum devices throughout: the DAC's stopped outputs source no current, the 16 pF on each
* starving node only has to reach its rail within the power-down, and en_ring drives one inverter
* and one clamp pfet of the ring.
* off
xoff_p off on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xoff_n off on vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
* starving gates to their off rails
xpark_p vbp on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xpark_n vbn off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
* en_ring is en, or high while off
xhold_p1 series en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xhold_p2 hold off series vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xhold_n1 hold en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xhold_n2 hold off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xdrive_p en_ring hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xdrive_n en_ring hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
.ends ring_park

.subckt ring_floor off ph[9] ph[8] ph[7] ph[6] ph[5] ph[4] ph[3] ph[2] ph[1] ph[0] vss
* One minimum nfet a phase, the same load on all ten. The ring bench carries it too, so that
* its tables include the drains.
xfloor0 ph[0] off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xfloor1 ph[1] off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xfloor2 ph[2] off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xfloor3 ph[3] off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xfloor4 ph[4] off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xfloor5 ph[5] off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xfloor6 ph[6] off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xfloor7 ph[7] off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xfloor8 ph[8] off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xfloor9 ph[9] off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
.ends ring_floor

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
