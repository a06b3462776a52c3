# rx: 1 Gb/s blind 5x oversampling receiver

rx is receiver IP for two 1 Gb/s NRZ lanes between chips on one board. It takes a lossy
differential trace at each lane's pads and delivers each lane's 16-bit words with a valid flag at
125 MHz. It is built in SKY130 for 1.8 V +-5 % and -40 to 125 °C.

The receiver never locks a clock to the data. A free-running ring at 500 MHz gives ten phases
200 ps apart, ten StrongARM samplers take five samples in every UI, and the logic picks one
sample a bit with the dynamic sampling window method ("The Design and Simulation of
Single-bit-data Blind Oversampling Data-recovery Circuit for USB2.0 Interface", section 3 and
table 1). Each window of five samples yields zero, one or two bits, so the lane needs no lock
time and no add/drop FIFO. A frequency loop holds the ring at 500 MHz against a 125 MHz
reference, and bring-up trains the loop and the samplers' offset trims by itself. Since no lane
recovers a clock, one ring, its DAC and its loop clock both lanes, and the second lane costs
only its front end, samplers, retimer and data path. Power-down stops every static current of
the analog IP, and a warm wake-up keeps the codes and trims.

```
 bench                      rx_lane2 (transistors), lane a                                rx_digital (RTL), lane a
 PRBS7, 50 ohm -> channel -> rx_term -> ctle (2 stages) -> 10 x sampler -> retimer -> deser 1:2:2 -> dsw -> packer -> word[15:0], valid
 0.8 Vppd         14 dB     ESD, 2x50 ohm  about 15 dB       StrongARM, trim   2 steps     clk_r = phase 0, then clk_r / 2, clk_word = clk_r / 4
                                                                 ^ 10 phases, 20 x clkbuf a lane
                  bias (iref 20 uA) -> ring_dac (band 4 bits, fine 9 bits) -> ring (5 stages)     fll (clk_word against ref_clk) -> band, fine
                                                                 v 10 phases, 20 x clkbuf a lane  offset_cal x 2 -> trim, trim_b, cal_en
 PRBS7 -> channel -> rx_term -> ctle -> 10 x sampler -> retimer (lane b) -> deser, dsw, packer (lane b, on lane a's clocks) -> word_b, valid_b
                                                                                          bringup (pd, pd_b), prbs_check x 2, regs (APB on ref_clk)
```

## Results

The ring is drawn, and every bench that holds it simulates its extraction (capacitance only). The
other blocks are schematic netlists with junction areas and estimated wire loads, and so are the
wires from the ring's ports to its clock buffers. Model figures are estimates. Corners are tt
(1.80 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff (1.89 V, -40 °C, low).

The figures below come from the clean-clone runs of `.ci/run` recorded at the end of this page,
whose `signoff run signoff/rx.toml` ran every bench at each corner, the latest that of commit
bcfa54c with both lanes. It ended in SIGNOFF OPEN with only the rows of `signoff/pending`
failing, logic_energy and powerdown_current. Each table names its run. The
datasheet ("rx: 1 Gb/s blind oversampling receiver") gives the same figures with the tolerance
curves.

### Lane (lane bench, transistors)

The transmitter sends a preamble of 13 bits, the 127-bit PRBS7 and 18 tail bits at +1000 ppm,
158 bits simulated in all. The codes come from the fll and offset_cal RTL trained on the model at
the same corner. A run this short proves no low error rate.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| errors in the PRBS7 block | 0 | 0 | 0 | 0 |
| bits compared | 127 | 127 | 127 | at least 127 |
| flagged windows | 0 | 0 | 0 | |
| band and fine codes from the logic | 8, 256 | 9, 299 | 7, 207 | |
| sampler trim codes from the logic | 31 on all ten | 31 on all ten | 31 on all ten | |
| ring frequency in the lane (MHz) | 499.843 | 499.956 | 499.501 | |
| ring error against 500 MHz (ppm) | 313 | 88 | 999 | |
| effective offset of the data (ppm) | +1314 | +1088 | +2001 | |
| eye width at the sampler inputs (UI) | 0.913 | 0.842 | 0.954 | at least 0.55 at ss |
| eye width of the model, same stimulus (UI) | 0.918 | 0.850 | 0.959 | |
| eye agreement (%) | 0.54 | 0.94 | 0.55 | at most 20 |
| energy (pJ/bit) | 10.09 | 8.76 | 11.84 | at most 32 at tt (stretch 18) |
| CPU seconds a simulated bit | 3.00 | 2.80 | 3.50 | budget about 1 |

- The energy covers the CTLE, samplers and trim, ring and DAC, clock buffers, retimer and bias,
  from the lane's supply and the 20 uA reference over the PRBS7 block. It includes lane b's
  twenty clock buffers, which rx_lane keeps on the ring with their outputs held off.
- The figures are from the clean-clone CI run of commit bcfa54c.
- The ring runs 90 to 1,000 ppm slower in the lane than the model's table puts it. After the
  ring starts, the 16 pF on vbn lets it settle with a time constant near 35 ns: at a fixed code
  its frequency falls 1,160 ppm at tt and 1,800 ppm at ff from 8-16 ns to 100-120 ns after its
  enable (one run outside CI). The ring bench reads its curve from 8 to 24 ns, so the table is
  that much fast, while the lane's 158 ns see mostly the settled ring. This is open as
  ring_start_settling.
- signoff marks these rows "met on the schematic" because the other leaves have no layout. Its
  notes list the leaves simulated from their netlists, and the ring is not among them.
- The lane at every corner runs the extracted ring, and its codes come from the logic trained on
  the model, whose ring table the model bench measured on the same extraction.

### Two lanes (lanes bench, transistors)

Both lanes of rx_lane2 run on one extracted ring, each through its own channel. Lane a gets PRBS7
at +1000 ppm and lane b PRBS7 from another seed at -1000 ppm, 430 ps later. The codes and both
lanes' trims come from the logic trained on the model at the same corner. Both lanes and the
clock draw from one board supply through 0.5 ohm and 1 nH of package and grid, with the IP's own
400 pF of MIM decoupling inside rx_lane2, so that each lane's switching reaches the other and the
ring. CI runs tt, and `make lanes` runs ss and ff outside CI. 127 bits a lane prove no low error
rate.

| Figure | tt (CI) | ss (make lanes) | Limit |
|---|---|---|---|
| errors, both lanes | 0 | 0 | 0 at tt |
| bits compared, fewer of the two lanes | 127 | 127 | at least 127 at tt |
| flagged windows, lanes a and b | 0, 0 | 2, 1 | |
| band and fine codes from the logic | 8, 256 | 9, 299 | |
| trims from the logic, both lanes | 31 on all twenty | 31 on all twenty | |
| eye width at the sampler inputs, lanes a and b (UI) | 0.914, 0.916 | 0.839, 0.841 | |
| effective offset of the data, lanes a and b (ppm) | +1389, -612 | +1705, -297 | |
| ring frequency (MHz) | 499.806 | 499.650 | |
| energy over both lanes' bits (pJ/bit) | 8.81 | 7.56 | |
| supply ripple at the IP, peak to peak (mV) | 2.51 | 1.77 | |
| mean supply drop at the IP (mV) | 4.89 | 4.41 | |
| transient CPU (s), and a simulated bit of both lanes | 1066, 3.36 | 2553, 8.05 | |

The tt column is from the clean-clone CI run of commit bcfa54c. The ss column is from
`signoff sim signoff/rx.toml lanes --corner ss` on the same design, run outside CI on a machine
loaded with that CI run, which is why its CPU is high. The ff run of `make lanes`,
started beside the ss run on the same loaded machine, stopped at the bench's 80-minute time-out
without a figure, and was not run again.

### Power-down and wake-up

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| supply current in power-down, settled (uA) | 117.0 | 73.2 | 143.5 | at most 10 (missed, budget 1 at tt) |
| current into the reference pin in power-down (nA) | 0.01 | | | |
| both lanes running (mA) | 9.57 | | | |
| lane a alone, lane b off (mA) | 5.70 | | | |
| lane b's share (mA, %, pJ/bit at 1 Gb/s) | 3.87, 40.4, 6.96 | | | |
| warm wake-up, pd falling to run (us, RTL, stand-in ring) | 43.1 | | | budget 60 |
| cold acquisition, enable to lock (us, RTL, stand-in ring) | 289.0 | | | |
| powerdown bench CPU (s) | 709 | 466 | 229 | |

The currents come from the powerdown bench (`python3 -m rx.bench.powerdown`) on transistors in the
clean-clone CI run of commit bcfa54c, the wake-up times from the logic bench in the same run. The
bench runs the two-lane IP with data for 10 ns, takes it into power-down as the logic does, and
reads the board supply over 2.5 to 3 us, whose mean must agree with that over 2 to 2.5 us within
5 %. The user's 20 uA reference is a pfet mirror from the board supply. Lane b's share is read at
tt only, at band 9 fine 16 (496.0 MHz with the power-down pull-downs), averaged over six clk_r
periods with both lanes and with lane a alone.

The row is missed. The attempts and what remains are under powerdown_current in
`signoff/pending` and in "Design failures", section Second lane and power-down. In power-down the
CTLE tails open, the termination's divider opens at its bottom, the clock buffers hold their
outputs low, the bias opens the reference's path, ring_dac's outputs are parked, the ring's clamp
is released and every phase is pulled low. The logic keeps band, fine and every trim, and wakes
warm: bias wait, one tracking window on the kept codes, then run with no calibration, or a band
search if the count is off by the lost-lock threshold or more.

### Ring (ring bench, extracted ring)

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| lowest frequency over all codes (MHz) | 329.3 | 327.8 | 337.9 | at most 450 |
| highest frequency over all codes (MHz) | 687.8 | 622.7 | 757.9 | at least 550 |
| largest gap from 450 to 550 MHz (ppm) | 207 | 177 | 228 | at most 400 |
| largest fine step, worst of 8 mismatch samples (ppm) | 272 | 229 | 311 | at most 400 |
| mean fine step near 500 MHz, no mismatch (ppm) | 202 | 178 | 221 | |
| fine codes where the DAC current falls, top band and samples | 0 | 0 | 0 | |
| largest band step (%) | 5.02 | 4.57 | 5.41 | |
| 500 MHz code (band, fine) | 9, 45 | 9, 299 | 6, 402 | |
| smallest and largest phase spacing at 500 MHz (ps) | 198.6, 203.4 | 198.5, 203.7 | 198.9, 202.9 | 175 to 225 |
| largest excursion through a code change, averaged over 10 ns (ppm) | 2964 | 1987 | 3765 | at most 5000 (budget 1000) |
| fine 31 to 32, 223 to 224, 255 to 256 (ppm) | 592, 789, 581 | 879, 850, 1034 | 1162, 1353, 1171 | |
| band move at a fine rail (ppm) | 2964 | 1987 | 3765 | |
| largest phase error after a change against the new code's clock (ps) | 74 | 18 | 88 | |
| supply sensitivity at the 500 MHz code (ppm/mV) | +24.4 | +159.4 | +51.3 | budget 100 |
| ring and DAC current at 500 MHz (uA) | 992 | 989 | 984 | |
| clock buffer current, a buffer of forty (uA) | 29.0 | 28.4 | 29.8 | |
| CPU seconds | 917 | 1009 | 894 | |

The mismatch samples are seeds 101 to 108, over every fine code of the bands that reach 500 MHz,
each from a short sweep filled by segment shape. The ring bench loads the ring's extraction with
both lanes' forty clock buffers, on, an estimate of 4 fF a phase for the wires from its ports
to them (15 um of met2 to each lane) and the power-down pull-down on each phase. ring_dac and the
bias come from their schematics. For the second lane's load ring_dac's full scale rose 25 % (36
units in its band reference diode, 45 before). These figures are from the clean-clone CI run of
commit bcfa54c.

Each lane has its own twenty clock buffers, ten for the samplers and ten for the retimer. A
buffer's on pin gates its third stage. With on low, out = nor(o2, off) holds out low while the
first two stages keep switching, so the ring sees the same load with a lane off. At tt, at the
500 MHz code, switching lane b's buffers off moves the ring by +3.3 ppm under lane a. A buffer
draws 29.0 uA on and 8.9 uA off (4.5 uA in its first stage, 4.3 uA in its second), and lane a's
outputs have a duty of 49.6 %. These figures come from a pair of 48 ns ring bench decks run once
outside CI.

The code changes run at the band that holds the 500 MHz code. The band move goes from fine 511 of
the band below to the fine code of equal current that the loop sets (288 to 311 here). Most of
its excursion is the fine units' current catching up with the band's after the move, through nf,
whose units of L=16 take about 130 ns to move their gates. Over the last 10 ns of the 500 ns the
DAC's control current is within 10 ppm of its settled value at tt and ff. At ss, with the raised
full scale, it is still 215 to 800 ppm of frequency away, a tail whose cause we have not found
(tail decks of the ss band move, run once outside CI, settled within 10 ppm with 45 units).

### Code changes and supply steps at tt (outside CI)

`make codestep` runs the transistor lane at tt twice, each with one code change in the middle of
bit 40 of the PRBS7 block, every code bit switching through a 100 ps edge. The trims and the
trained code come from the logic on the model, as in the lane bench. The run was made once on
the committed DAC.

| Run | Change | Ring before (MHz) | Ring after, mean (MHz) | Furthest period after (ppm) | Errors | Bits compared | CPU s |
|---|---|---|---|---|---|---|---|
| fine step | band 8, fine 255 to 256 | 498.680 | 498.487 | -875 | 0 | 127 | 570 |
| band move | band 7 fine 511 to band 8 fine 290 | 502.177 | 500.627 | -3,509 | 0 | 127 | 564 |

The model's table puts the band move at +376 ppm. The ring reads 3,088 ppm slow on average over
the 100 ns that follow, the fine units' lag after a band move. On the DAC before its rework the
same runs (band 9 fine 0 to band 8 fine 207 for the move) read -12,183 and -24,871 ppm on
average after the change, also with no error in 127 bits. 127 bits prove no low error rate.

`make supplystep` runs the model at tt with the data at +2000 and -2000 ppm and the ring moved by
a 50 mV supply step at the stream's start, held for the whole stream and, in a second run,
corrected by the loop at 210 ppm a 32.8 us window. Each point is 10^6 bits with 0.03 UI rms
random jitter and the channel's ISI, no noise and no sampler mismatch, so the counts are model
estimates. The inputs are those of the committed DAC at tt.

| Sensitivity (ppm/mV) | Ring step (ppm) | Errors, held | Errors, corrected |
|---|---|---|---|
| 104 (the worst corner's, ss) | +5,200 and -5,200 | 0 in each of four runs | 0 in each of four runs |
| 298 (the DAC before its rework) | +14,900 and -14,900 | 0 in each of four runs | 0 in each of four runs |

### Drawn ring (spacing bench of `signoff/ring.toml`, extracted ring)

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| largest deviation of an adjacent spacing from 200 ps (ps) | 3.71 | 3.85 | 2.97 | at most 25 |
| smallest and largest spacing (ps) | 198.65, 203.71 | 198.61, 203.85 | 198.72, 202.97 | |
| frequency (MHz) | 499.65 | 499.89 | 499.99 | |
| mirror reference for 500 MHz, a quarter of a stage's current (uA) | 77.4 | 82.8 | 71.2 | |

The spacing bench runs the extraction alone, biased by a mirror of kit devices and loaded by both
lanes' clock buffers, four a phase, and searches the reference current for 500 MHz in two or three runs.
`signoff run signoff/ring.toml` ended in SIGNOFF PASS in the same CI run, with the layout fault
(`tests/faults/ring_long_wire.patch`, one phase's track drawn along a long detour) caught at
55.1 to 93.0 ps.

| Layout figure | Value | Source |
|---|---|---|
| DRC errors, KLayout deck and Magic's full rules | 0 | `signoff run signoff/ring.toml` (CI run) |
| LVS (Netgen) | circuits match uniquely, 15 ports | same |
| area | 34.31 x 26.14 um, 897.0 um2 | same (`ring.area_um2`) |
| extracted wire a phase, coupling included (fF) | 11.62 to 11.88 | spacing bench (`wiring_min_ff`, `wiring_max_ff`) |

![drawn ring](doc/ring_layout.png)

The ring is drawn in Magic by `layout/ring.tcl` (`make layout`) in the folded order 1 5 2 4 3 at
one stage pitch, so the ten output taps stand at a 3.21 um pitch along the top edge and carry the
ph ports. Each phase runs on a met2 track cut to its own hop and padded to one common length of
14.1 um, between grounded shields, and reaches its stages through met3 taps of one height. Six
lanes hold the ten tracks, and every phase sees the same wire and the same neighbours. The
starve devices of each stage sit in its own column, fed by vbp and vbn rails over all five.
The picture is drawn by `$PYTHON_EXE layout/plot.py`.

### Schematic and drawn ring side by side

| Figure | tt, schematic | tt, extracted | ss, schematic | ss, extracted |
|---|---|---|---|---|
| wire inside the ring a phase (fF) | none | 11.62 to 11.88 | none | 11.62 to 11.88 |
| range over codes (MHz) | 494.4 to 1004.4 | 328.2 to 699.2 | 496.6 to 921.2 | 332.1 to 655.3 |
| 500 MHz code (band, fine) | 0, 48 | 9, 34 | 0, 32 | 9, 135 |
| frequency at that code (MHz) | 500.00 | 500.02 | 499.99 | 499.99 |
| phase spacing at 500 MHz (ps) | 196.6, 205.6 | 197.9, 204.3 | 196.9, 205.7 | 198.0, 204.7 |
| ring and DAC current at 500 MHz (uA) | 520 | 717 | 516 | 724 |

Both come from the ring bench on the design before ring_dac's rework, with the lane's 2 fF a
phase of port wires, and were not rerun since. The extracted columns are from that design's last
CI run. The schematic columns are from
`signoff sim signoff/rx.toml ring --corner tt --schematic` and `--corner ss`, run once outside
CI. ring_dac's full scale is set for the drawn ring, so the schematic ring's lowest code lies
above 450 MHz. The drawn wire slows the ring by about a third at one code, and the ring and DAC
draw about 40 % more current at 500 MHz.

### Sampler (sampler bench, transistors, 24 fixed-seed mismatch samples at tt)

| Figure | Least | Greatest | Limit |
|---|---|---|---|
| residual offset after trim (mV) | 1.875 | 6.625 (seed 8) | at most 12 |
| hysteresis (mV) | 3.0 | 3.5 | |
| trim code found | 26 | 36 | |
| resolution time for 10 mV (ps) | 210.7 | 213.1 | |

### Model (model bench, estimates)

Every figure here is an estimate from the model, with 0.03 UI rms Gaussian jitter on the data
edges and channel ISI assumed, no noise and no sampler mismatch. The model reads the front end's
step response, the sampler and the ring as measured at the same corner.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| acquisition from cold (us) | 124.9 | 157.7 | 157.7 | at most 500 |
| errors at +2000 ppm in 1,000,060 bits | 0 | 0 | 0 | 0 |
| errors at -2000 ppm in 1,000,060 bits | 0 | 0 | 0 | 0 |
| flagged windows at +2000 and -2000 ppm | 13, 6 | 980, 624 | 0, 1 | |
| smallest sampling margin (UI) | 0.158 | 0.110 | 0.198 | |
| CPU seconds | 421 | 454 | 425 | |

The model bench measures the ring on its extraction, with the ring bench's curve of six
transients. Its ring_dac sweep solves segments 0 and 1 of fine whole and both ends of every other
segment, and fills the rest from segment 1's shape, within 2 ppm of the whole sweep. The ring
bench now does the same. The smallest margin of one run of 10^6 bits moves by about 0.01 UI
for a sub-ppm change of the ring, which is why it read 0.101 UI at ss against 0.111 UI before
the sweep was shortened.

The supply and temperature ramps run outside CI (`make ramps`). At a fine rail the loop moves one
band and sets fine to the code of equal DAC current. Before the DAC's full scale rose, the
schematic's band ratios were 520 to 680 ppm below the ratios of unit counts that the loop uses,
and the ramps still leave more than 600 ppm after a move. This is listed as open (fll_drift),
where the ramps' last figures are.

### Tolerance (model, estimates)

`make tolerance` measures the model's inputs at tt, ss and ff with the model bench's own steps
(front-end step response and sampler on the schematic, ring on its extraction), runs the
frequency-offset, jitter and sampling-margin sweeps at each corner and draws the plots in the
datasheet. It ran once outside CI in 1671 s of wall time and 47.7 CPU
minutes, two processes at once. Every point is 10^6 bits with the model bench's seed, with 0.03 UI
rms random jitter on the data edges and channel ISI, no noise and no sampler mismatch. 10^6 bits
prove no low error rate.

| Figure | tt | ss | ff |
|---|---|---|---|
| no errors in 10^6 bits, frequency offset (ppm) | -20,000 to +15,000 | -20,000 to +10,000 | -15,000 to +22,500 |
| sinusoidal jitter at the first error, 10 MHz (UI pp) | 0.75 | 0.56 | 0.88 |
| sinusoidal jitter at the first error, 100 MHz (UI pp) | 0.24 | 0.16 | 0.30 |
| smallest sampling margin at +-2000 ppm (UI) | 0.172 | 0.101 | 0.276 |
| model eye width, PRBS7 at +1000 ppm (UI) | 0.915 | 0.850 | 0.955 |

The smallest margin of one run of 10^6 bits is known to about 0.01 UI only. At ss a ring 0.6 ppm
lower (the whole DAC sweep's frequency at the same code, in place of the short sweep's) gives
0.111 UI, in one run outside the target.

![frequency-offset tolerance](doc/frequency_tolerance.png)
![jitter tolerance](doc/jitter_tolerance.png)

### Logic

| Figure | Value | Limit |
|---|---|---|
| logic bench failures (`python3 -m rx.bench.logic`, 52 cocotb tests) | 0 | 0 |
| outputs unknown after reset (`python3 -m rx.bench.reset`) | 0 | 0 |
| warm wake-up, pd falling to run (us, logic bench, stand-in ring) | 43.1 | budget 60 |
| cold acquisition, enable to lock (us, logic bench, stand-in ring) | 289.0 | |
| worst setup slack, routed, slow and fast corners (ns, flow bench) | +0.144 | at least 0 |
| worst hold slack, routed, slow and fast corners (ns, flow bench) | +0.109 | at least 0 |
| derate in the flow's timing (%) | 5 | at least 5 |
| detailed-route violations | 0 | 0 |
| worst slack at the ring's top code (ns, flow bench) | +0.053 | at least 0 (flow_top_code) |
| cells and flip-flops, both lanes | 15,985 and 2,108 | |
| logic's power at tt (mW, routed netlist with both lanes' PRBS activity) | 34.52 | |
| logic's energy at tt over both lanes' 2 Gb/s (pJ/bit) | 17.26 | at most 10 (logic_energy, missed) |
| receiver's energy at tt, the two-lane analog IP's 8.81 and the logic's 17.26 (pJ/bit) | 26.1 | |

Every row is from the clean-clone CI run of commit bcfa54c, the analog IP's energy from its lanes
bench. The logic bench runs the loop on stand-in ring curves, not yet on the ring bench's tables.
By block the logic draws dsw 7.44 and 7.59 mW in lanes a and b, the clock trees 9.70 (clk_word
4.41, ref_clk 1.93, clk_half 1.72, clk_r 1.64), deser 2.87 and 2.62, prbs_check 0.64 and 0.65,
packer 0.49 and 0.50, and the fll 0.87. The one-lane logic of commit e5ad680 drew 18.73 mW
against 1 Gb/s.

![eye at the sampler inputs, tt](doc/eye_tt.png)

The eye is the differential CTLE output over the PRBS7 block of the tt lane (extracted ring,
other blocks schematic) in the clean-clone CI run below, drawn by `python3 -m rx.plot eye`.

![channel loss](doc/channel_loss.png)

The channel stands for a 3.2 m, 50 ohm board trace (skin effect, a causal dielectric with a loss
tangent of 0.02, 200 fF of pad and ESD capacitance at each end) with 14 dB of loss at 500 MHz
between 50 ohm ports. Its loss, with the delay taken out, is fitted by three constant-resistance
bridged-T sections ahead of a 1 ns ideal line, 126 elements in all. The deck is 50 ohm at both
ends within 1 % up to 2 GHz. The line's own 21 ns of delay is not simulated, because a blind
receiver does not see it.

The loss plot is drawn from the channel deck by `python3 -m rx.model.channel --plot`.

![ring frequency against code at tt, ss and ff](doc/ring_codes.png)

The ring's curves come from `python3 -m rx.bench.ring --plot` (extracted ring, with the lane's
loads and port wire estimate), run once outside CI after `make extract`.

![frequency loop from cold at tt](doc/training.png)

The training trace is the loop's bit-exact model (rx/model/fll.py) on the ring table measured at
tt on the extracted ring, run once outside CI, drawn by `python3 -m rx.bench.model --training-plot
doc/training.png`.

### Planted faults

Each fault is a patch that signoff applies to a copy of the project, rebuilds and reruns its row
at every corner. The figures are from the same CI run.

| Fault | Patch | Row | Clean | Faulted |
|---|---|---|---|---|
| a window with a late edge at e4 moves on by 5, as if there were no edge | `tests/faults/window_rule.patch` | logic_bench | 0 failed tests | 1 failed test (window_plus_2000_ppm) |
| the trim buffers' outputs swapped in the sampler leaf, so every code step lowers the trip point | `tests/faults/sampler_trim_polarity.patch` | offset_after_trim | worst 6.625 mV | 105.1 to 127.9 mV over 24 samples at tt, codes at 0 or 63 |
| ctle_stage's degeneration resistor drawn 20 um long for 2 um (about 6.9k for 1.0k) | `tests/faults/ctle_degeneration.patch` | ber_plus | 0 errors | 362,080 to 369,059 errors in about 10^6 bits at tt, ss and ff (model, estimate) |
| one phase's track of the drawn ring along a long detour (`signoff/ring.toml`) | `tests/faults/ring_long_wire.patch` | phase_spacing | 3.43 to 4.92 ps | 55.1 to 93.0 ps |

The trim reversal sits in the sampler leaf, which all ten samplers of the lane share, because the
sampler bench simulates the leaf alone. The sampler bench assumes the product's polarity, as
offset_cal does, so a reversed trim runs its code to a rail. A CTLE degeneration capacitor a
tenth of its size left 1 to 5 model errors at ss, too close to pass, so the planted slip is the
resistor.

### Block benches

Figures from each block's own bench, schematic, at the corner's calibration common mode.

| Block | Figure | tt | ss | ff |
|---|---|---|---|---|
| CTLE (`python3 -m rx.bench.frontend --eye --load capacitors`) | boost DC to 500 MHz (dB) | 15.45 | 16.81 | 13.55 |
| | output swing (mVppd) | 432 | 568 | 316 |
| | supply current (mA) | 2.29 | 1.86 | 2.87 |
| | output common mode (V) | 1.517 | 1.442 | 1.590 |
| termination (`python3 -m rx.bench.frontend`) | differential (ohm) | 99.97 | 117.8 | 84.5 |
| sampler (rx.bench.sampler's trip-point and resolution measures, no mismatch, called from a script not kept in the repository) | mean trim step, codes 16 to 48 (mV) | 3.26 | 2.81 | 3.45 |
| | trim range (mV) | -104 to +104 | -88 to +90 | -110 to +112 |
| | resolution time for 10 mV (ps) | 211.4 | 276.0 | 171.1 |
| | hysteresis (mV) | 3.25 | 1.25 | 5.0 |
| retime_ff (`python3 -m rx.bench.retime`) | clock to q, rising and falling (ps) | 104, 149 | 134, 189 | 84, 124 |

These include the kit's resistor and capacitor corners. The CTLE's tails take a current set by a
poly resistor, so its gain no longer follows the resistor corner. The termination does, and is
listed as open. The retime_ff row comes from an earlier run of its bench, made before the resistor
and capacitor corners were in the header. retime_ff has no resistor or capacitor.

### Crossed corners

Each block's shortest bench was run once outside CI at the crossings that the specification's
ranges allow. The ring's figures come from `python3 -m rx.bench.ring --short --corner NAME` on the
extracted ring (after `make extract`), the others from schematics. The others come from a script
that called rx.bench.frontend's, rx.bench.sampler's and rx.bench.retime's measures at each
crossing, which is not kept in the repository. The locked corners stay as they are, and each miss
is listed in `signoff/pending`.

| Block and figure | ss, 1.71 V, -40 °C, passives high | ff, 1.71 V, 125 °C, passives low | ss, 1.71 V, 125 °C, passives low | ff, 1.89 V, -40 °C, passives high | Budget |
|---|---|---|---|---|---|
| ring range (MHz) | 297.5 to 610.6 (miss) | 377.1 to 742.5 | 330.1 to 626.7 (miss) | 339.8 to 762.1 | 380 to 650 |
| ring phase spacing (ps) | 196.4, 204.1 | 198.9, 202.9 | 198.6, 203.7 | 198.8, 203.0 | 175 to 225 |
| CTLE boost (dB) | 17.46 (miss) | 12.79 (miss) | 12.52 (miss) | 18.55 (miss) | 15 +-2 |
| CTLE swing (mVppd) | 611 (miss) | 254 (miss) | 253 (miss) | 747 (miss) | 300 to 600 |
| CTLE output common mode (V) | 1.459 | 1.446 | 1.450 | 1.585 | at least 1.2 |
| termination (ohm) | 111.0 | 89.6 | 89.3 | 111.4 | |
| sampler trim range (mV) | -91 to +92 | -98 to +100 | -88 to +92 | -110 to +112 | +-60 |
| sampler resolution time (ps) | 252.0 | 228.8 | 275.7 | 171.1 | 300 |
| retime_ff clock to q, rising and falling (ps) | 128, 195 | 101, 142 | 134, 189 | 84, 124 | 250 |

The ring's rows were rerun on the two-lane load with ring_dac's raised full scale. The ring has no
kit resistor or capacitor in its path, so the passives do not move it. At ss its top code meets
the 550 MHz limit but not the 650 MHz budget, at 125 °C and at -40 °C, since a larger full scale
would take the ff top code past the 769 MHz at which the flow times the loop's count path. The
halves of the drawn ring lock at every crossing, where the schematic ring with its wire estimate
drifted to 169.8 and 235.1 ps at ss and -40 °C. The CTLE's boost rests on the degeneration's RC zero,
which moves with the passives independently of the process, so holding it needs a boost trim.

## Ports of rx_lane and rx_lane2

rx_lane2 is the two-lane IP: one rx_clock (bias, ring_dac, ring and their port wires) and two
rx_datapath (rx_term, ctle, twenty clock buffers, ten samplers, the retimer and their wires).
rx_lane is lane a of it alone, with lane b's twenty clock buffers held off on the ring, so that
the ring runs on the load it has in rx_lane2 and the ring bench's tables hold for both.

| Port | Direction | Function |
|---|---|---|
| padp, padn, padp_b, padn_b | in | lane a's and lane b's differential inputs, each terminated 2 x 50 ohm to its own internal 1.25 V (rx_lane has padp and padn) |
| iref | in | 20 uA reference current from outside the IP. Its path opens while bias_en is low |
| band[3:0], fine[8:0] | in | ring frequency codes, shared by both lanes |
| trim[59:0], trim_b[59:0] | in | sampler offset trims of lanes a and b, six bits a sampler, code 32 at mid-range |
| cal_en | in | opens both lanes' first CTLE stage tails so that the samplers see zero differential |
| bias_en | in | turns on the bias and the reference path, raised before the bias wait of bring-up. Low parks the ring's starving gates and releases its clamp |
| en | in | releases the ring's start-up clamp once the bias has settled |
| lane_on, lane_on_b | in | run lane a and lane b. Low stops the lane's termination divider, CTLE tails and clock buffer outputs, while its buffers' first stages stay on the ring |
| d[9:0], d_b[9:0] | out | retimed samples of lanes a and b, sample 0 earliest, changing on the falling edge of clk_r |
| clk_r | out | lane a's buffered ring phase 0 at 500 MHz. Lane b's matching buffer drives a dummy of the same load |
| vdd, vss | supply | 1.8 V +-5 %, with 400 pF of MIM decoupling inside rx_lane2 |

bias_en is a port that the plan did not have. The plan's single enable released the ring before
its starving DAC had settled (see "Design failures", section Lane).

## The clock

The ring is five pseudo-differential current-starved stages, and ring_dac sets its starving
current. The band current is a ladder of 222 nA nfet units that follows a geometric one, 37.3 to
84.4 uA (2.26:1) with every step at most 6.1 % of current. Fine adds a current proportional to
the band's, 1/3584 of it a code, so the step in ppm is the same in every band. fine[4:0] are
binary and fine[8:5] are fifteen unary segments of 32 units, so no carry changes more than 63
units. Its full scale is set for the drawn ring's 11.7 fF of wire a phase and the lane's 2 fF of
port wires.

The loop changes the code while data flows, so a code change moves no node that a unit's gate or
source hangs on:

- Every band and fine unit conducts all the time through a cascode. At the cascode's drain an
  nfet network gated by the code bits steers the current into its summing diode (pb for the
  band, pf for fine) while the unit is on, and a pfet network gated by the same bits steers it
  into a dump diode of the summing diode's size while it is off. The unary segments' networks
  decode "code at least k" from fine[8:5] directly.
- The switches are low-threshold devices gated by the code bits themselves, so no inverter is
  needed. The nfets conduct above about 1.15 V of gate and the pfets below about 0.3 V, so both
  paths are off for a few tens of ps of each 100 ps edge, and the cascode drain carries the
  unit's current meanwhile. The decode breaks before it makes: inverters with unequal pull-up and
  pull-down would make before they break, but they made the DAC's operating-point sweep ten
  times slower and landed some of its points off their solution.
- nr and the cascode biases carry MIM capacitors. nf, the fine units' gate, must follow the band
  current, so it has none: its 639 units of L=16 already load it heavily, and a code change no
  longer kicks it.
- vbn carries 16 pF, which smooths the different settling of pb and pf after a band move.
- The mirrors from the reference to vbn (M1, the copies of pb and pf, and the copy of vbn into
  vbp) are stacked with low-threshold cascodes on their own gates, and the bias cell's DAC
  reference is cascoded too, so the starving current hardly follows the supply.

ring_dac has 253 devices, written into `xschem/ring_dac.sch` by `python3 -m rx.ring_dac_sch`,
which holds the reasons for the sizes. All thirteen code bits come from one ref_clk register in
rx_digital, behind the override multiplexers.

The ring bench measures the DAC's current at every code by operating point, the ring's frequency
on a few transients along that current, and the phase spacing at the 500 MHz code with the
lane's loads. It runs eight fixed-seed mismatch samples of ring_dac (seeds 101 to 108) over the
bands that reach 500 MHz. Each operating-point sweep measures segments 0 and 1 whole and both
ends of every other segment, and fills the rest from segment 1's shape, since every segment adds
the same binary units; on a mismatch sample at tt this is within 1.2 ppm of the whole sweep.

Through four code changes at the band that holds 500 MHz (fine 31 to 32, 223 to 224 and 255 to
256, and the band move from fine 511 of the band below to the code of equal current), the bench
runs the ring with its DAC, bias and clock buffers for 30 ns after the change, every code bit
switching through a 100 ps edge at once. The DAC and bias alone, with the ring held stopped as
their load, carry the same change on to 500 ns, and the ring's current-to-frequency slope turns
their control current into frequency. `step_excursion_ppm` is the larger of the two reads, against
the new code's settled frequency, averaged over any 10 ns. Two more transients at the 500 MHz
code, 10 mV of supply apart, give `supply_ppm_per_mv`.

## The logic

rx_digital holds all of the receiver's logic for two lanes on one ring: two data paths (deser,
dsw, packer), two offset calibrations and two PRBS checkers on one frequency loop (fll), one
bring-up and one APB-lite register block. Lane a's path owns the divider, and lane b's
(follower_path) runs on lane a's clk_half and clk_word and on deser's load enables, so both lanes
deliver on clk_word. Lane b's retimer moves on its own clock buffer of the same ring phase. After
enable, bring-up raises bias_en, waits 10 us, releases the ring with en and starts
the loop. The loop searches the band nearest 500 MHz with fine at mid-code, then fine by binary
search, and then tracks by single fine steps. Calibration then opens both lanes' CTLE first
stages (cal_en) and searches every sampler's trim in both lanes at once, on the majority of 16
decisions. A loop time-out, a
calibration time-out or any sampler whose search ends at a rail stops bring-up in its error
state, whose cause and cal_fail flags STATUS reports.

In run the loop keeps tracking, and three things send it back to its search.

- Lost lock. Four tracking windows running whose count is 49 or more off (about 12,000 ppm)
  clear locked and set the sticky lost_lock bit in STATUS, and the loop starts its band search
  at once. Bring-up goes back to its loop state with the 600 us time-out, then calibrates again
  and returns to run. lost_lock clears when bring-up starts again from idle. The threshold is
  the window rule's tolerance of about 15,000 ppm less a margin of 3,000 ppm. A supply step
  from 1.71 to 1.80 V at ss moves the ring 9,324 ppm (38 counts) and keeps lock, and a ring
  3 % slow (123 counts) loses it.
- A code override. While band or fine override is set the loop decides nothing, its codes hold
  and locked reads 0. Bring-up takes the override's codes as the loop's result, so it goes on
  to calibration and run, or stays in run. When the override is released the loop searches
  again from band 8, and bring-up goes through its loop state and calibration as after a lost
  lock.
- enable written low or a restart. With the ring running, bring-up drops valid at once and en
  four ref_clk cycles (32 ns) later, so valid has fallen in clk_word before en's fall resets the
  data path. Every clk_r and clk_word register is then held in reset while en is low, and
  clk_word parks low.

Power-down comes in two forms, both CONTROL bits.

- pd. As a stop, pd drops valid at once and en 32 ns later, and takes bias_en, cal_en, lane_on
  and lane_on_b low. Bring-up waits in power-down. After a calibration that passed, it keeps
  band, fine and both lanes' trims through pd. When pd falls it raises bias_en, waits 10 us,
  releases the ring and has the fll count one tracking window on the kept codes (the wake-up
  check). A count inside the lost-lock threshold locks at once and goes to run with no
  calibration. Any other count starts the band search, and bring-up goes to run at lock, again
  with no calibration. A pd before the first run, during a calibration or after a failed one
  wakes as a start, with calibration. A reset during pd is a cold start.
- pd_b. Lane b's words turn invalid at once. Its data path goes into reset and lane_on_b falls
  32 ns later, while lane a runs on. After pd_b falls lane_on_b rises, and lane b's path leaves
  reset 10 us later on its kept trims. pd_b is held while bring-up calibrates, and a calibration
  includes lane b only if lane b runs at its start.

valid marks only words that the receiving logic may take. Bring-up's valid_enable, a ref_clk
register, is high while bring-up is in run with the loop locked, or in run under a code
override, whose codes the lane then runs on. rx_digital synchronises it into clk_word and gates
the data path's valid with it, and prbs_check counts on the gated valid. A lost lock takes
bring-up out of run at the next ref_clk edge, and valid falls at the second clk_word edge after
that, so no word of the search or of the recalibration is flagged. After an override's release
no word is valid until run again. The words of the four tracking windows before a loss is
declared are still flagged valid.

A change of the synchronised prbs_select restarts the PRBS checker and clears its count, so
enable and select written together count no error on a clean stream.

What idles in run is clocked through integrated clock gates (`clock_gate`, the library's
sky130_fd_sc_hd__dlclkp_1). Each gate's enable is a register of the domain it gates, on the
free-running clock, set one edge ahead of the edges that need the gated clock.

| Gate | Clock | On while | Flip-flops behind it |
|---|---|---|---|
| u_offset_cal.u_gate | clk_word | from cal_en until calibration's done has been taken | 131 |
| u_cal_status.u_source_gate, u_target_gate | clk_word, ref_clk | calibration, then one last sample and its acknowledge | 75, 74 |
| u_error_counts.u_source_gate, u_target_gate | clk_word, ref_clk | from a read of any error count until the counts have arrived | 33, 32 in the one-lane logic |
| u_prbs_check.u_gate | clk_word | while enabled, and the edges that clear the count and follow select | 71 |
| u_regs.u_gate | ref_clk | from a write's setup phase to the edge after its access phase | 80 |
| u_fll.u_search_gate | ref_clk | outside tracking, and for the decision that declares lock lost | 57 |
| u_fll.u_rail_gate | ref_clk | in tracking with fine at a rail | 9 |
| u_fll.u_window_gate | ref_clk | in tracking from six cycles before a window's end to the cycle after the decision, always outside tracking | 100 |
| u_offset_cal_b.u_gate, u_cal_status_b gates, u_prbs_check_b.u_gate | as lane a's | as lane a's | not counted in synthesis |

The error-count gates now sit in front of the 64 bits of both lanes' four counts.

The counts of the first seven gates are from the synthesis run of the gating change, those of
the fll's three from its RTL. u_window_gate clocks the window's results (snapshot, count, low_half,
high_sampled, measured, error, error_size and slow). The Gray synchroniser stays on ref_clk, so a
snapshot always takes a settled count. offset_cal takes cal_en through a synchroniser of its own,
and bring-up raises cal_en 1 us before cal_start, so calibration runs cycle for cycle as before.
prbs_check's gate opens on the edge after the synchronised enable, so the first word after an
enable goes unchecked. prdata and pslverr, and the synchronisers of cal_start, cal_en and the
PRBS controls, still clock every cycle.

The logic bench's cases for these repairs are in `bench/logic/test_lane.py`, `test_fll.py` and
`test_prbs.py`. Each repair also has a patch in `tests/undone` that undoes it in a copy, and
`make undone` runs the cases that the patch names there. The first six patches made their
cases fail when they were first run outside CI, with the results below. On the current RTL the
patches that no longer applied were made anew and five were added. `python3 -m rx.bench.undone
NAME` ran each of the eleven once outside CI, and deser_count, deser_repair, divider_set and
stop_order ran again after the last changes to the data path's reset and to bring-up. Each failed
its named cases. `make undone` itself, four at once, was not run on this RTL.

| Patch | Undoes | Case and its result with the repair undone |
|---|---|---|
| deser_count | one count for every load | deser_slip_realigns, PRBS errors 352 then 1,483 six us later (first run) |
| reset_hold | resets held while en is low | enable_dropped_mid_word, data path out of reset with en low |
| deser_repair | both of the above | deser_slip_then_restart, 1,304 PRBS errors in 375 words after a restart (first run) |
| lost_lock | the lost-lock rule | lost_lock_on_slow_ring and model_matches_rtl_through_lost_lock, lock never lost, and the loop's model parts from the RTL |
| override_hold | the loop's hold under an override, search state included | override_holds_loop, loop codes from band 12 fine 312 to band 15 fine 504 (first run) |
| prbs_select | the checker's restart on select | select_one_word_late, 7 errors on a clean PRBS31 stream (first run) |
| valid_gate | valid only in run with the loop locked or under an override | no_valid_word_until_run_again and override_holds_loop, 17,429 and 17,539 valid words out of run |
| loss_threshold | the threshold of 49 counts, back to 32 in the RTL and the model | model_matches_rtl_through_supply_step, lock lost on the supply step |
| divider_set | dividers without reset, the count parked at 00 | divided_clocks_at_enable_edges, a clk_word pulse of 2.0 ns |
| stop_order | en falling 32 ns after valid | enable_dropped_mid_word, valid high at the last clk_word edge before en falls |
| search_gate | the fll's search-state clock gate | acquisition_tt, _ss and _ff and the nearest_band cases, 5,000 search clock edges in 40 us of tracking |

| Step | Windows | Time (us) |
|---|---|---|
| bias wait | | 10 |
| band search | 4 x 1024 | 32.8 |
| fine search | 5 x 2048, 4 x 4096 | 213.0 |
| first tracking window (lock) | 1 x 4096 | 32.8 |
| total to lock | | 288.6 |

These times are from the RTL in the logic bench on a stand-in ring curve, before the fll's
decision moved four ref_clk cycles after each window's end. On the same curves the loop's model
now locks 0.42 us later (278.944 against 278.528 us from enable to the lock window's end). The
model's acquisition figure counts until the ring stays within 600 ppm, which comes earlier than
the lock flag.

dsw works out every slot's decision for every start phase at once and composes the slots in
pairs. A serial chain with no register in it passes the one-hot carry (phase 0 to 4, or none)
from pair to pair, one 6:1 AND-OR select a pair. One register serves the slow corner: early_q,
18 bits, holds for each carry into slot 0 the carry into pair 2, composed from slots 0 to 3 a
cycle ahead from the group at dsw's input. The loop from carry_q back to itself then passes three
selects, and pairs 0 and 1 chain from carry_q only to pick their results. Pair 3 reads four
samples of the next group, so it cannot be worked out early. The carry check reads carry_q
beside the chain: an illegal or unknown carry, or a group after one that was not valid, gives no
bits and restarts at phase 0 of slot 0. The pack is one stage, from results_q to dsw's
registered outputs, and checks each slot on its own, so a slot with a count of 3 or an unknown
count is empty and no bit past a slot's count is kept.

| Register | Bits | Purpose |
|---|---|---|
| current, current_valid, last_before | 42 | the group under decision and slot 0's previous sample |
| early_q | 18 | the carry into pair 2, a cycle ahead |
| carry_q | 6 | the loop |
| results_q, results_valid | 49 | the slots' results, packed in the next stage |
| bits, count, errors, valid | 27 | dsw's outputs to the packer |

dsw holds 142 flip-flops (1,052 when it joined its tables in pairs, quads and the group) and
takes three clk_word stages where it took seven, so the data path's latency is about 7.5
clk_word cycles (60 ns), counted from its stages. The packer holds 15 bits and a 4-bit fill, 36
flip-flops where it had 53. The unsized estimate (`make estimate`, Yosys's default map,
ss_100C_1v60, 8 ns) does not close on a chain: it gives -3.57 ns, the loop -3.51 ns, because its
unsized cells put 2 to 5 ns on single nets of high fanout, and 17,699 um2 of cells in dsw
(55,865 before). A sized run outside CI, from a script not kept in the repository (the flow's
ABC speed script and don't-use cells, placed and repaired by OpenROAD, ss_100C_1v60 with a 5 %
derate, no clock tree and no routing), gave +0.82 ns for dsw alone and +0.71 to +0.79 ns with
the packer and the window error count at three placement densities. The routed figures are
the flow bench's, below.

deser takes two sample words on clk_r into a 20-bit pair, two pairs on clk_half (clk_r / 2)
into a 40-bit quad, and hands the quad to clk_word. Each wider register loads one fast cycle
before its slow clock rises and holds for the slow clock's whole cycle, so that clk_half's tree
may arrive up to 2 ns after clk_r's and clk_word's up to 4 ns after clk_half's. clk_half and
clk_word are registers on clk_r decoded, with both loads, from one count of four, so no load
can fall out of step with the clocks. Only the first step runs at 500 MHz, in 39 flip-flops
after synthesis. The data path's reset is asserted while en is low and released through a
two-flop synchroniser on clk_r, reset_sync then count_hold, once the ring runs. The count and
the dividers take no reset. Under count_hold the count runs on along its sequence to 00 and
parks there, clk_half high and clk_word low, so every divided clock edge comes at a normal count
step wherever in a word en falls. count_hold is released the edge after the count has been held
at 00, and slow_rst, which holds every clk_half and clk_word register, a cycle later, two clk_r
cycles after the last divided clock edge and two before the first rise. slow_rst takes
`reset_sync || count_hold`, since count_hold has no reset pin and may still read low at the
first edge after the reset. offset_cal votes on the latest sample word of each
group. The fll decodes its Gray count in two registered steps, takes
the window's count in two halves and decides four ref_clk cycles after the window's end, and the
next window starts at the decision. prdata and pslverr are registered at the end of the APB setup
phase.

`flow/run.sh` takes rx_digital through the stock OpenROAD flow on sky130hd (CORNERS slow and fast,
a 5 % derate early and late, a hold margin of 0.1 ns), on two threads when run by hand. The flow
bench, `python3 -m rx.bench.flow`, runs it in CI on every core the process may use (`NUM_CORES`
set to the count that nproc gives) and times the routed result one corner at a time with the
flow's SPEF. The figures below are from the flow bench in the clean-clone CI run of commit 6a284b6.

| Figure (routed, flow bench) | ss_100C_1v60 | ff_n40C_1v95 | Limit |
|---|---|---|---|
| worst setup slack (ns) | +0.230 | +0.566 | at least 0 |
| worst hold slack (ns) | +0.328 | +0.107 | at least 0 |
| derate, early and late (%) | 5 | 5 | at least 5 |
| detailed-route violations | 0 | | 0 |
| worst slack at the ring's top code (ns), clk_r at 1.50 and 1.30 ns | +0.174 | +0.110 | not negative |
| cells, area, utilisation | 11,763, 130,003 um2, 46 % | | |

In that run the worst setup path at the slow corner is d into pair on clk_r, and the worst hold
path at the fast corner runs inside dsw on clk_word. At the top code the tightest are the count's own loop
(setup, slow corner) and the removal of the clk_word divider's set (fast corner).

The band search runs the ring to its top code, 650.9 MHz at ss and 759.3 MHz at ff on the
extracted ring, and the fll counts the word clock divided from it there. The flow bench times
clk_r again at 1.50 ns with the slow library (667 MHz, the ss top code with the supply at 1.89 V)
and at 1.30 ns with the fast one, into deser's count and dividers, the data path's reset stages,
the fll's word count and Gray register and the first stage of its synchroniser. The data path is
not built for that clock and is not judged there. Timed so on the first routed database, the
divider missed by 0.30 ns (Design failures, section Logic through the flow). The count is now a
Johnson count whose bits each take the other or its inverse, held by count_hold, which has no
reset pin, and the dividers take no reset at all. The word count runs in two bytes with its
carry registered a cycle ahead. The constraints state that reset_sync and slow_rst never rise at
a clock edge, since they are set together and each takes 0 or the stages before it. count_hold
has no set and is timed both ways, into the count at the top code too.

On the reworked logic the flow bench ran four times outside CI, A to D, listed under
logic_energy in `signoff/pending`, and then in the clean-clone CI run of commit e5ad680. There the routed result
had 9,653 cells and 1,251 flip-flops, a worst setup slack of +0.245 ns at ss_100C_1v60 and
+0.573 ns at ff_n40C_1v95, a worst hold slack of +0.115 ns and no detailed-route violation, and
the top code gave +0.064 ns at the slow corner. Run D had missed the top code by 0.028 ns from
count_hold, the smallest flip-flop driving six loads (0.86 ns from clock to Q), which is now the
library's dfxtp_4 in synthesis, and run B by 0.219 ns through an OR into slow_rst, which is now
stored low-true behind a NOR. The flow took 68.7 CPU minutes in 15.5 wall minutes on 8 threads.

The two-lane logic went through the flow bench in the clean-clone CI run of commit bcfa54c:
15,985 cells and 2,108 flip-flops at 48 % utilisation, a worst setup slack of +0.144 ns at
ss_100C_1v60 and +0.650 ns at ff_n40C_1v95, a worst hold slack of +0.109 ns, no detailed-route
violation and +0.053 ns at the top code. It took 139.7 CPU minutes in 33.1 wall minutes on 8
threads.

The flow bench also reads the logic's power at tt (the datasheet's section Energy gives the method
and the breakdown). In the clean-clone CI run of commit 6a284b6 the one-lane logic drew 33.5 mW,
33.5 pJ/bit at 1 Gb/s, and after its rework 18.73 mW (run of commit e5ad680). The two-lane logic
draws 34.52 mW over 2 Gb/s, 17.26 pJ/bit, so with the two-lane analog IP's 8.81 pJ/bit the
receiver takes 26.1 pJ/bit, and the logic misses the 10 pJ/bit of logic_energy. The word clock's
domain takes 67 %, the two dsw 44 % (mostly their logic) and the clock trees 28 %.

Before the flow's rows were first met, seven attempts at the slow corner were stopped at or after
global route and timed on global-routing parasitics: -14.14 ns on the first run, then -2.354,
-1.420, -0.432, -0.293, -0.205 and +0.003 ns as the changes above went in.

![routed logic](doc/logic_layout.png)

The routed logic is 551.9 um square, drawn by `$PYTHON_EXE layout/plot.py --width 450` from the
6_final.gds of the flow bench in the CI run of commit 6a284b6.

### Ports of rx_digital

| Port | Direction | Clock | Function |
|---|---|---|---|
| ref_clk | in | | 125 MHz reference |
| reset | in | async | active high, released through a synchroniser in each domain |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | ref_clk | APB-lite |
| prdata[31:0], pready, pslverr | out | ref_clk | prdata is 0 unless psel, pready is low only while a read of WINDOW_ERRORS or PRBS_ERRORS waits for its count, pslverr flags an unmapped address |
| clk_r, d[9:0] | in | clk_r | ring phase 0 and retimed samples, d[k] from sampler k |
| band[3:0], fine[8:0] | out | ref_clk | ring codes, from the loop or the override |
| trim[59:0] | out | clk_word | sampler k in trim[6k+5:6k]. Kept through pd and pd_b, and mid-code 32 while en is low after a reset, a stop or a restart unless overridden |
| cal_en, bias_en, en | out | ref_clk | bring-up controls to the lanes |
| lane_on, lane_on_b | out | ref_clk | each lane's front end and clock buffers. lane_on is bias_en. lane_on_b is bias_en a cycle later, low from 32 ns after pd_b rises |
| d_b[9:0] | in | clk_r | lane b's retimed samples, moved by lane b's own buffer of phase 0. Timed with 20 ps more skew each way than d |
| trim_b[59:0] | out | clk_word | lane b's trims, laid out and kept as trim |
| clk_word, word[15:0], valid | out | clk_word | clk_r / 4, and the recovered bits with the first in word[0]. valid only while bring-up is in run with the loop locked, or in run under a code override. On a stop or restart valid falls 32 ns before en, and clk_word parks low while en is low. Its level before the ring's first edge is undefined |
| word_b[15:0], valid_b | out | clk_word | lane b's bits and valid, as word and valid. valid_b is low from pd_b's rise until lane b's path is out of reset again |

The write registers clock through a gate whose enable is a ref_clk register behind the reset
synchroniser, which releases at the second ref_clk edge after reset falls. A write must start
after that release, or it is lost. The logic bench and the reset test write 50 ns after reset
falls.

### Registers

| Address | Name | Fields |
|---|---|---|
| 0x00 | CONTROL (read and write) | [0] enable, [1] restart (write 1), [2] pd, [3] pd_b, [4] prbs_enable, [5] prbs_select, [6] prbs_enable_b, [7] prbs_select_b, [8] band override, [9] fine override, [10] trim override, [11] lane b's trim override |
| 0x04 | STATUS | [2:0] state (idle, bias, fll, cal, run, error, power-down, wake-up check), [4] locked, [5] lost_lock (sticky until bring-up starts from idle), [9:8] cause (none, fll time-out, cal time-out, cal failed), [25:16] lane a's cal_fail |
| 0x08 | CODES | [3:0] band, [16:8] fine as driven to the lanes |
| 0x0C | OVERRIDE_CODES (read and write) | same layout as CODES |
| 0x10, 0x14 | TRIM_LOW, TRIM_HIGH | lane a's samplers 0 to 4 and 5 to 9 |
| 0x18, 0x1C | OVERRIDE_TRIM_LOW, OVERRIDE_TRIM_HIGH (read and write) | same layout |
| 0x20 | WINDOW_ERRORS | lane a's flagged windows, counted no earlier than the read's setup phase. pready holds the access phase for about 7 ref_clk cycles while the count crosses, and for 2 while the data paths are held in reset, when the count reads 0 |
| 0x24 | PRBS_ERRORS | lane a's PRBS error count, read as WINDOW_ERRORS is |
| 0x28 | FLL_COUNT | [15:0] last count, [18:16] loop state (idle, band, band check, fine, track, code check) |
| 0x2C, 0x30 | TRIM_B_LOW, TRIM_B_HIGH | lane b's samplers 0 to 4 and 5 to 9 |
| 0x34, 0x38 | OVERRIDE_TRIM_B_LOW, OVERRIDE_TRIM_B_HIGH (read and write) | same layout |
| 0x3C | WINDOW_ERRORS_B | lane b's flagged windows, read as WINDOW_ERRORS is, 0 while lane b is held in reset |
| 0x40 | PRBS_ERRORS_B | lane b's PRBS error count, read as WINDOW_ERRORS is |
| 0x44 | CAL_FAIL_B | [9:0] lane b's cal_fail |

Any other address answers with pslverr. All four error counts cross in one 64-bit fetch, started
by a read of any of them.

The loop's Gray count reaches ref_clk through two flip-flops. Calibration start, cal_en,
valid_enable and the PRBS controls reach clk_word through two flip-flops each. The calibration
result with the trims reaches ref_clk by handshake during calibration, and the error counts when
any is read. The trims and their readback hold through pd, and read mid-code 32 after a reset, a
stop or a restart until calibration has run.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, with ngspice,
xschem, Magic, Netgen, KLayout, Icarus Verilog, Verilator, Yosys, OpenSTA and the SKY130 kit under
`$PDK_ROOT`. Only a run
whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that
everything that failed is on the list of open items in `signoff/pending`, which CI prints.

Python packages are in `requirements.txt` (numpy, scipy, matplotlib, pytest, cocotb). Every make
target that runs Python installs them first.

## Commands

| Command | What it does |
|---|---|
| `make check` | installs the Python packages, builds everything from source, runs the unit tests, `signoff run signoff/rx.toml` and `signoff run signoff/ring.toml`. `.ci/run` calls it |
| `make lane` | installs the Python packages, netlists the leaves and runs the lane bench at tt through `signoff sim signoff/rx.toml lane --corner tt` |
| `make netlist` | netlists every xschem leaf into `build/netlist/` |
| `make layout` | draws the ring in Magic into `build/layout/ring.gds` |
| `make extract` | extracts the drawn ring into `build/extracted/ring.spice` (`signoff extract`), which the benches then use outside signoff |
| `make rtl` | lints the RTL in Verilator and compiles both tops in Icarus |
| `make test` | the unit tests alone (`pytest tests`) |
| `make plots` | channel loss, lane eye, ring codes, training and ring layout plots |
| `make estimate` | the unsized timing estimate of dsw and packer |
| `make tolerance` | the model's inputs at tt, ss and ff, then its frequency-offset, jitter and sampling-margin sweeps, and the tolerance and corner-eye plots (long, not in CI) |
| `make ramps` | the loop along the supply and temperature ramps at tt, ss and ff (model, not in CI) |
| `make flow` | the flow bench outside signoff: the logic through the stock OpenROAD flow, timed at the slow and fast corners and at the ring's top code, and its power at tt (`python3 -m rx.bench.flow`) |
| `make undone` | each logic fix undone in a copy by its patch in `tests/undone`, where the tests that its Fails lines name must fail (`python3 -m rx.bench.undone`, not in CI) |
| `make codestep` | the transistor lane at tt through a fine step 255 to 256 and a band move at a fine rail in mid-block, two lane runs (`python3 -m rx.bench.codestep`, long, not in CI) |
| `make supplystep` | the model at tt with the ring stepped by a 50 mV supply step at each sensitivity in `SUPPLY_SENSITIVITY`, data at +-2000 ppm (not in CI) |
| `python3 -m rx.bench.supply --band B --fine F --corner NAME` | the ring's supply sensitivity at one code |
| `python3 -m rx.bench.model --ramps --corner NAME` | the model bench at one corner with its ramps |
| `python3 -m rx.plot eyes doc/eye_corners.png` | the model's eye at each corner from the inputs that `make tolerance` measured |
| `python3 -m rx.bench.logic [module]` | the logic bench, or one of its cocotb modules |
| `python3 -m rx.bench.reset` | the reset test of rx_digital in Icarus |
| `python3 -m rx.bench.ring --short --corner NAME` | the ring's range and spacing at one corner, crossed corners included |
| `signoff sim signoff/ring.toml spacing --corner NAME` | the drawn ring's phase spacing at 500 MHz at one corner |
| `python3 -m rx.model.channel --write bench/channel.spice` | regenerates the channel deck |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: rx_term, bias, ctle_stage, sampler, ring, ring_dac, clkbuf, retime_ff |
| `spice/` | hand-written parents with their wire estimates: ctle, rx_clock (bias, ring_dac, ring and the ring's power-down parts), rx_datapath (one lane), rx_lane and rx_lane2 |
| `rtl/` | deser, dsw, packer, rx_digital_path, lane b's follower_path and follower_deser, fll, offset_cal, bringup, prbs_check, regs, their synchronisers, the clock gate and the top rx_digital |
| `bench/` | the channel, the stand-in CTLE of the behavioural lane, and the cocotb logic bench in `bench/logic/` |
| `layout/` | the ring's Magic script and its plot |
| `flow/` | the OpenROAD flow script, its constraints and hooks, and the unsized timing estimate |
| `rx/bench/` | the benches that signoff and make run, the lane's among them |
| `rx/model/` | the model's equations: channel, transmitter, link, window rule and the loop's bit-exact twin |
| `rx/measure/` | waveform, clock-edge, bit-stream and supply measurements |
| `rx/` | the shared ngspice runner, the RTL build, the ring_dac schematic generator and the document plots |
| `tests/` | unit tests, with our own inputs in `tests/cases/` |
| `signoff/` | the sign-off configurations of the lane and the drawn ring, the locked limits and the open items |
| `doc/` | datasheet, design review, design failures and plots |

## The benches

| Bench | Command | What it runs |
|---|---|---|
| ring | `python3 -m rx.bench.ring` | range, gap, fine step over mismatch samples, phase spacing, the excursion through four code changes and the supply sensitivity of bias, ring_dac, ring and clock buffers |
| spacing (`signoff/ring.toml`) | `python3 -m rx.bench.spacing` | the extracted ring alone, biased by a mirror of kit devices and loaded by the 4 fF port wire estimate, the power-down pull-downs and four clock buffers a phase, set to 500 MHz by its reference current, then the largest deviation of an adjacent phase spacing from 200 ps |
| sampler | `python3 -m rx.bench.sampler bench` | one mismatch sample: offset calibration as offset_cal runs it at the calibration common mode, then the trip point after a 0 and after a 1, and the resolution time |
| model | `python3 -m rx.bench.model` | the blocks that the model reads, then the loop from cold and 10^6 bits at +2000 and -2000 ppm (the supply and temperature ramps with `--ramps`) |
| lane | `python3 -m rx.bench.lane lane` | the model's steps, the fll and offset_cal RTL trained on the model, then the whole transistor lane on those codes |
| lanes | `python3 -m rx.bench.lanes` | the model's steps and training for both lanes, then rx_lane2 on transistors through two channels at +1000 and -1000 ppm, fed through the package and grid impedance |
| powerdown | `python3 -m rx.bench.powerdown` | rx_lane2 taken into power-down as the logic does, its supply current settled, and at tt lane b's share of the running current |
| logic | `python3 -m rx.bench.logic` | every cocotb module in `bench/logic/` around the model |
| reset | `python3 -m rx.bench.reset` | rx_digital in Icarus after reset, with d unknown at first |
| flow | `python3 -m rx.bench.flow` | rx_digital through flow/run.sh on every core the process may use, then OpenSTA on the routed database with its SPEF one corner at a time, at 500 MHz and at the ring's top code, and the power at tt with the switching of a PRBS run in run (`bench/logic/activity.py`) |

The lane bench runs the model without its ramps and on a short stream of 20,000 bits, since it
reads no error count from it, then `rx.bench.train.train` brings the fll and
offset_cal RTL up in Icarus on the model's ring table and sampler offsets. The ring starts from
its enable, the transmitter sends a preamble of 13 bits, the 127-bit PRBS7 and 18 tail bits at
+1000 ppm through the channel, and the retimed d[9:0] is sampled on each rising edge of clk_r and
fed to the data path RTL in Icarus. The recovered bits are aligned with those sent and compared.
The script prints the ring's error against 500 MHz and the model eye's agreement with the lane's,
and exits non-zero on a missing module, figure or netlist, a failed calibration, a failed
simulation or a garbled waveform file.

The model samples the channel and CTLE step response on the ten measured phases with the
trimmed offsets, with 0.03 UI rms Gaussian jitter on every data edge, recovers the bits by the
window rule and compares them with those sent. It has no noise and no sampler mismatch. 10^6
bits prove no low error rate.

## Lane cost

The lane holds 1,210 BSIM4 devices, 440 of them in the samplers' trim path, and its cost is
device evaluation. We measured each change on the first 40 ns of the tt lane deck (schematic),
on one machine shared with other runs, so only rows run at the same time compare. The scripts
that cut and timed the deck are not kept in the repository.

| Change | CPU s, 40 ns deck | Effect on the figures | Taken |
|---|---|---|---|
| save only the 15 vectors written | 400 to 388 | none | yes |
| node tolerance 1 uV to 10 uV | 388 to 175 | ring -28 ppm, crossings within 0.4 ps | yes |
| KLU in place of Sparse | 388 to 293 | ring -17 ppm, crossings within 1.4 ps | yes |
| both of these | 388 to 135 | ring -21 ppm, energy +0.01 %, crossings within 1.5 ps | yes |
| preamble 21 to 13 bits, tail 24 to 18 bits | 172 to 158 bits | 0 errors in 127 bits | yes |
| BSIM4 bypass | 428 to 348 | ring +29,200 ppm | no |
| largest step 20 ps to 50 ps | 388 to 421 | ring -2,430 ppm, more rejected points | no |
| abstol 1e-10 | 388 to 396 | none | no |

The whole tt lane went from 2100 to 487 CPU s (12.2 to 3.1 CPU s a simulated bit) on the same
machine, with the same errors, eye, energy and ring frequency. The node tolerance and KLU help
only with the fitted channel: with the old RLGC ladder they made the lane slower.

About one CPU second a bit is out of reach with this deck. One tt run of the lane bench took
11,170 time points for 158 bits, 71 a bit and about 14 ps apart, which is what the ring's 200 ps
phase edges need. A 50 ps largest step cost more in rejected points and moved the ring by
2,430 ppm. Each point cost about 45 ms (521 CPU s in that run) over 1,210 BSIM4 devices, so one
second a bit asks for a third of the device evaluations. The samplers' trim path is 440 of the
devices and about 28 % of the time, and no smaller trim kept a step of 4 mV or less. BSIM4
bypass, the one setting that cut evaluations, moved the ring by 29,200 ppm. The row stays open
as lane_cpu.

## Continuous integration

`.ci/run` checks the tools, installs the Python packages, makes `$HOME/.xschem` and calls
`make check`. At its end it prints the wall time and the CPU time of every process it waited for.

The last clean-clone run with an empty HOME (commit bcfa54c, shared/ beside the clone, 8 cores)
took 3966 s of wall time and 345.2 CPU minutes and exited 0. Two `make lanes` runs of ours ran
beside it for its first 50 minutes, so its wall time is longer than an idle machine's. The unit
tests passed (856 passed, 2 listed misses). `signoff run signoff/rx.toml` ended in SIGNOFF OPEN:
27 of 29 rows met, and the two that fail are in `signoff/pending` (logic_energy at 17.26 pJ/bit
and powerdown_current at 73.2 to 143.5 uA). Its three planted faults were caught (475 s).
`signoff run signoff/ring.toml` ended in SIGNOFF PASS, its layout fault caught.

The run before, of commit e5ad680 with one lane, took 1559 s and 142.6 CPU minutes. The second
lane more than doubled the sum: the two-lane flow, the lanes bench, the powerdown bench at three
corners, lane b's clock buffers in every ring and lane transient, and a busier machine.

signoff runs as many benches and corners at once as the machine has cores, in the order of
`signoff/rx.toml`, and the faults after every bench. The flow bench is listed first and runs on
every core the process may use. The benches' CPU in this run:

| Bench | CPU a corner | Corners or runs | Time-out (minutes) |
|---|---|---|---|
| flow | 139.7 CPU minutes in 33.1 wall minutes on 8 threads | once | 120 |
| ring | 894 to 1009 s | tt, ss, ff | 40 (30 in the run) |
| model | 331 to 361 s | tt, ss, ff, and again under the CTLE fault | 16 |
| lane | the model's steps and training, then the transistor lane in 442 to 552 s (2.80 to 3.50 CPU s a simulated bit) | tt, ss, ff | 40 |
| lanes | the model's steps and training, then both lanes in 1066 s (3.36 CPU s a simulated bit of both lanes) | tt | 80 |
| powerdown | 229 to 709 s, lane b's share at tt only | tt, ss, ff | 60 |
| sampler | 14 to 16 s a sample | 24 samples at tt | 2 |
| logic | 52 tests | once, and again under the window fault | 15 |

345.2 CPU minutes is well over the 200 that let a two-core machine finish inside CI's 120
minutes, and this is open as ci_cpu in `signoff/pending`. The flow alone is 140 of it. After
the run the ring bench's time-out went from 30 to 40 minutes, a little over twice its 16.8 CPU
minutes at ss. Every other time-out is at least twice its bench's CPU a corner in this run.

### Release

`signoff run signoff/rx.toml --release` ran once, on a clean clone of the tree before the
logic's timing changes and the flow's attempts A to E. It ended in SIGNOFF FAIL (exit 1): spec
19 of 23 rows met, the four flow rows failing with no flow bench, and the three planted faults
caught (734 s). What blocked a release then was the logic's routed timing. It was not run again
on this tree. The four flow rows are now met by the flow bench in CI. signoff's release bars
allow no open item, and `signoff/pending` still holds design budgets that lie inside the
specification's limits and block no row (fll_drift, ring_midband, fine_reach, the crossed-corner
rows and others), the CPU of the lane (lane_cpu), the logic's energy (logic_energy) and the
rows and parts not built yet (the second lane, power-down and the drawn sampling path). It was
not run on the reworked logic.
