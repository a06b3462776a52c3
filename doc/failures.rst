Design failures
===============

Each failure met while building the lane, with its cause and the fix taken. Every figure here
comes from a schematic simulation, in the bench named at the head of its section, except those of
the ring layout, which come from its extraction.

Channel
-------

Bench: ``python3 -m rx.model.channel`` and ``tests/test_channel.py``.

- The first ladder (30 cm in 48 sections) was 1.5 dB off the continuous line at 2 GHz, because
  the error of a lumped ladder grows with the delay of each section. The line is now 20 cm in 56
  sections, 0.6 dB off at 2 GHz.
- Putting 14 dB of loss into 20 cm makes R larger than the reactance of L below about 100 MHz,
  so the line's impedance rises to about 320 ohm at 1 MHz. We kept it, because the loss from
  10 MHz to 1 GHz stays within about 1 dB of a long FR4 trace, and the deck states the
  compression.
- The known-delay IFFT test overshot by 6.6 %, from ripple where the spectrum of a 20 ps edge
  is cut at 20 GHz, and it placed the 50 % point at the pulse delay instead of half an edge
  later. The test now uses 100 ps edges and the right expected times.
- The section count and length were read as default arguments, fixed when the function was
  defined, so a length sweep always used the first values. They are now read at call time.
- ``set wr_vecnames off`` still sets the variable in ngspice, so wrdata wrote a header row. Our
  decks leave it unset.
- The 20 cm line's impedance was 170 ohm at 10 MHz and 76 ohm at 500 MHz. The channel is now a
  3.2 m 50 ohm stripline whose loss is fitted with the delay taken out. A first fit with matched
  RLGC sections kept 50 ohm at each section but left a reflection of 0.31 at 2 GHz from the
  lumped image impedance. Constant-resistance bridged-T sections are 50 ohm at every frequency.


Logic
-----

- Icarus 13 rejects variable indices into the outer dimensions of packed multi-dimensional
  arrays. The slot and pair tables of dsw are flat vectors read with ``+:`` part-selects.
- The RTL runner first accepted only Python integers, and the lane's sampling returns numpy
  integers. It now accepts any integer type and rejects bool and float.
- Verilator flagged the window logic's valid output as unused at the top. It now gates the
  error counter.
- The window rule moved an unlisted window ending on e4 by 4, onto the closing edge of a lone
  bit that ISI had pulled about 1.1 samples early. The next lone bit four bits later then showed
  e3 only and was read as 0, in 30 of 180 cases. Such a window now moves by 5.
- The drifting lone-bit test compared the RTL with the model only, so it passed while the model
  lost 9 and 20 bits at +2000 and -2000 ppm. Window tests now compare with the sent bits.
- dsw's stage 2 ran the carry chain, the count and the shift in one cycle, 13.66 ns against
  8 ns in the unsized estimate (``flow/estimate.sh dsw``). Our first pipelines then failed on
  fanout, with a binary carry decoding into 101 gates (-2.35 ns). Each stage now joins tables
  with one select, and the carry is one-hot.
- Three copies of the one-hot carry, meant to share its fanout, were merged by Yosys because they
  hold the same value. We dropped them and keep a fanout of 54.
- An unknown carry, once the carry itself fell back, still gave one unknown count, which froze
  the packer's fill at X. dsw's last stage now gives an empty group for an impossible count. An
  X guard in the packer cost up to 6 ns of slack, so it was not kept.
- The loop reported lock as soon as tracking began, even with fine at a rail and the ring far
  off, so a ring that could not reach 500 MHz went on to calibrate (logic bench
  ``frequency_time_out``). Lock is now set only on a tracking window inside the dead band.
- With reset high from time 0, Icarus saw no edge and the clk_word domain stayed unknown in the
  training harness. The benches raise reset from 0.
- At a fine rail the loop moved one band and searched fine again from mid-code, so the ring was
  up to 2.4 % off for about 210 us. The model's temperature ramp after lock left 600 ppm by
  20,063 ppm at tt (model bench). The loop now sets fine at once to the code of equal DAC
  current from the band ladder's unit ratios, which gives 898 ppm. The schematic's band ratios
  are 520 to 680 ppm below the unit ratios, which is what remains (``fll_drift``).
- Tracking makes one fine step a window, so ramps at 10 ppm/us left the ring 3,865 and
  7,195 ppm off in the logic bench. The bench's ramps run at 3 ppm/us, and the loop's reach of
  about 8 ppm/us is recorded.
- A Gray decode written as a loop made the loop's cocotb bench about three times slower in
  Icarus (4.9 against 1.75 s for 500 us). The decode is now part-select reductions in a
  generate block.
- The trims read back over APB as 0 before the ring ran, because the handshake crossing had no
  value until its first transfer. It now takes a reset value.
- The lone-bit sweeps lost their last piece to the RTL runner, which counts only groups whose
  next word exists. The tests now pad a group and a word.
- The first test of the equal-current band move allowed 0.51 LSB, but the 16-bit fixed-point
  ratio adds up to 0.03 code (band 4 at fine 218 gives 0.514). The bound is now 0.5 plus
  4095 / 2^17.


Retimer and measurements
------------------------

- The first synthetic eye had edges every 2 UI, so folding on a doubled UI still showed a clean
  eye and the factor-of-2 test could not fail. The test waveform now has runs of 1 to 3 UI.
- The first wrap test of the eye fold had equal gaps inside and across the fold, so it could not
  tell which gap was picked. The gaps are now unequal, in both orders.

Sampler
-------

Bench: ``python3 -m rx.bench.sampler`` at tt, ss and ff.

- The SR latch loaded the StrongARM outputs by an amount that depended on the held state, so the
  sampler repeated its last decision for inputs up to about 10 mV. The StrongARM outputs now
  drive the bottom nfet of each NAND stack, which leaves about 1.5 mV.
- The kit's ``mult`` parameter scales only mismatch and does not multiply the device.
  Hand-written decks use ``m``, which xschem writes beside it.
- Capacitive trim on the x nodes moves the trip point by about 20 mV per fF, so even the
  smallest kit MOS capacitor gives a 10 mV step. The trim now uses pairs of varactors that
  differ only in width.
- Current-injection trim through long nfets was swamped by their channel capacitance and moved
  the offset the wrong way. We dropped it for the varactors.
- A 0.5 um precharge pfet on the x nodes could not reset the trim load in 1 ns, so decisions
  alternated every cycle and the search ignored the code. The precharge is now W=1, and the
  offset measurement checks that repeated decisions agree.
- Varactors at L=0.15 are mostly overlap capacitance, with an on to off ratio near 1.5. L=0.5
  gives about 1.5 times the trim range for the same load.
- The bit 4 and bit 5 varactors were about 20 % too large, giving a 12 mV step at code 15 to 16
  and a reversal at 31 to 32. They are now W=1.33 and W=3.3.
- In an ngspice control block ``>`` redirects output, so a comparison needs ``gt``.
- An ideal ramp clock source takes back the charge it delivered, so clock energy read near zero.
  The bench reports the delivered charge times vdd.
- The sampler kept about 6 mV of its last decision at tt (8.5 mV at ff), from an incomplete
  reset by W=1 pfets in the 1 ns reset phase, so single bisections snapped to their own search
  points (sampler bench). The reset pfets are W=3, leaving 2.25 to 3.75 mV, and the bench
  searches the trip point after a 0 and after a 1 and reports the worse.
- The resolution time at ss was 304 ps against a budget of 300 ps. The SR latch's keepers are
  W=1 and its nfet stacks W=3, giving 276 ps.
- Three trims with fewer devices were built to cut the lane's cost. One inverter a bit made the
  range depend on what drives trim[k], because varactor kickback moves a weakly held node.
  Minimum-size varactor units gave steps of 6 to 7 mV near mid-code. The trim is unchanged.
- The offset measure's memory check compared the settling cycle just after a trim change with
  the counted one, and failed at ss. The check now starts at the second step.
- One ff run of the offset bench wrote a truncated number ("9.9498483985e") into its wave
  file. The script failed as it should and a rerun was clean. The cause was not found.


- A sampler whose trim ran to a rail stopped the sampler bench in place of reporting its
  offset. Its residual search reached +-128 mV with a preset of +-64 mV, and a trim at a rail
  leaves 90 to 135 mV. The search now reaches +-256 mV with a preset of 256 mV, at the same
  0.125 mV resolution. The behavioural bench in ``tests/test_sampler.py`` showed it first, then
  the planted trim polarity fault.
- With 20 ps steps, 4 of 72 runs of a sampler at a trim rail failed the bench's resolution
  check, and one trip point moved 4.7 mV between 20 and 5 ps steps. On the clean design the
  worst sample moved 0.75 mV. The bench now steps at 10 ps, which costs about 1.6 times the CPU
  a sample.

Clock
-----

Bench: ``python3 -m rx.bench.ring`` at tt, ss and ff.

- A strong latch (half the switch size) with narrow starve devices let the switches, not the
  starve current, set the delay. Frequency rose only as the 0.3 to 0.6 power of current and
  spread by +-17 % over corners at fixed current. The switches are now W=4/2 with a latch a
  quarter their size and wider starve devices, which gives about +-1 % and an exponent of 0.7 to
  0.9.
- A linear band DAC with a floor of 17 steps plus fine covered only about 371 to 608 MHz at ss.
  band[3] now scales the whole band current by 25/17.
- With a floor of 16 steps, the step from band 0 to band 1 was 5.67 % at ff. The floor is now 17
  steps (5.33 % at ff).
- ngspice's control commands reject bracketed node names, so ``v(ph[0])`` fails. Bench nodes have
  plain names, and the subcircuit ports keep their buses.
- The review's ring reached only 544 MHz at ss with 4 fF of wire a phase. The band ladder now
  spans 2.26:1 and the ring's devices are twice as wide. Doubling only the ring's inverters made
  it slower (396 against 491 MHz at 45 uA, ss, 10 fF).
- Band switches of one minimum width, carrying up to 92 units, put band 8 below band 7 (28.3
  against 29.1 uA). Switches now scale with the units they carry.
- DAC switches at L=0.15 sent every operating point of the code sweep at -40 C into gmin
  stepping, about 49 minutes a table. At L=0.18 the sweep needs none.
- ``set ngbehavior=hsa`` made each operating point take about 28 Newton steps. The ring bench
  writes its own .spiceinit without it, and results agree within 4 ppm.
- Phase spacing read from 8 ns caught a ring still settling at ss and -40 C. It is now read at
  the end of a 48 ns run, since the ring's halves pull into antiphase slowly at that crossed
  corner.
- A ``.option`` line placed before a deck's title line is ignored.
- Both lanes' clock buffers and their wires slowed the ring by about 15 % at one code, which
  left 500 MHz in the top bands at ss (554.6 MHz at the top code). ring_dac's band reference
  diode now has 36 units in place of 45, which raises the full scale by 25 %.
- The clock buffer's first enable stopped its second stage, holding o2 high with M8's source
  floating. A lane switched off then gave o1 another load, which the ring sees through the input
  devices' Miller capacitance, and the ring ran 321 ppm slow under the other lane at tt. The
  enable nfet placed above M8 still left 47 ppm. The enable now gates the third stage, where
  out is the NOR of o2 and off, and the first two stages keep switching. That leaves +3 ppm, for
  4.3 uA more a buffer while off (pairs of 48 ns ring bench decks at tt, run once outside CI).

Ring DAC through code changes
-----------------------------

Bench: the ring bench's code steps (``step_excursion_ppm``), and transients of the DAC alone
through the same changes (``rx.bench.ring.tail_deck``), at tt unless named. The ring is the
extraction, the DAC its schematic. Figures in ppm are the largest departure from the new code's
settled value, averaged over 10 ns. Every run here was made while designing, outside CI.

- Before the rework, fine 255 to 256 at band 7 dropped the ring about 47,000 ppm for two cycles
  and left it near -11,000 ppm for hundreds of ns. The units switched at their sources, so the
  540 fine units' gate charge came and went on nf, which a diode of I_B/14 restores in about
  300 ns. Every unit now conducts all the time through a cascode and is steered at the
  cascode's drain.
- The first steering switches were pfets. pb and pf sit near 0.7 V, under a pfet's threshold
  from a grounded gate, so no switched band term reached pb and every code gave 36.4 to 36.9 uA.
  The summing switches are now nfets.
- With the units' drains behind cascodes at 0.22 V and the diode nr's drain at its gate, every
  current came out 5 % low. nr and nf are cascoded as the units are. A single cascode bias of
  0.88 V then left the fine units, whose overdrive reaches 0.45 V at the top band, at 0.09 V
  of drain, in triode. The fine units have a bias of their own near 1.24 V.
- Inverters made the complements of the code bits for the dump switches. The DAC's operating
  point sweep then fell back to gmin stepping at one point in ten and took 160 s in place of 17,
  and one inverter a bit gave reversals of 3,700 ppm where the sweep landed off its solution.
  The dump side is now a pfet network gated by the same bits, which needs no complement.
- Dumping into vdd made each switched cascode drain swing about 1.1 V. Its charge went into pf
  as the unit joined it: fine 255 to 256 gave 3,500 ppm and the band move 8,100 ppm. Each
  summing diode has a dump diode of its own size, so a unit moves between two nodes near one
  level (2,800 ppm on the same step).
- Series pfets of minimum width on the dump side could not carry a segment's current at 0.7 V
  of gate drive. A dumped segment's drain fell to 0.09 V and its units into triode, and fine 31
  to 32 gave 12,700 ppm. The dump pfets are now as wide as their current times the number in
  series.
- pb (28 long units and their copies) settled in about 3 ns and pf in about 0.4 ns. At a band
  move the band's rise reached vbn late while the fine part fell at once: a dip of 3 % in the
  control current and 13,100 ppm at tt, 14,900 ppm at ss. Shorter mirror units (W=2, L=0.5)
  cut it by a third. 16 pF on vbn gives the control current a time constant near 30 ns, and the band
  move reads 3,000 to 4,300 ppm of control current at the three corners.
- After the band move the fine units' current follows I_B through nf, whose 16 um units take
  about 130 ns to move their gates (3,300 ppm at 30 ns, 1,200 at 200 ns, on the DAC alone).
  Four times more current in the nf diode shortened it little (3,200 to 2,700 ppm after 30 ns),
  since the units' own gate charge sets it. Fine units of L=8 halved the time but double the mismatch that the fine_step row
  bounds, and a fine reference held fixed, with the band's scale applied to pf's copy, gave a
  fine range of 8.3 % at ss and 20.2 % at ff against 14.3 %, because the copy and pf could not
  share a unit. We kept L=16 and the lag. It is the largest part of the band move's figure.
- A ring bench transient at ff started 1,400 ppm off its own operating point and drifted back
  over 100 ns, which the code step read as an excursion. The inner node of a switch chain with
  both ends off is held only by leakage, and with the default gmin of 1 pS to the bulk the
  operating point left such nodes where the transient then pulled them. A shunt of 10 Gohm to
  ground fixed the operating point but held those nodes at 0 V, so each code change charged
  them from pf: fine 255 to 256 read 5,600 ppm at ff. The ring bench's decks now run with a gmin
  of 1 fS, so the off devices' own leakage sets the inner nodes, near their neighbours. The
  same step then reads 19 ppm of control current at ff on the DAC alone.

Ring DAC drawn by hand
----------------------

Bench: operating-point sweeps of the DAC alone over all sixteen bands (the ring bench's short
sweep), and the ring bench at tt and ss, schematic DAC and extracted ring, outside CI.

- The first drawing decoded every term as a chain of steering pairs, an nfet and a pfet on one
  bit with their sources together, so that one cell served every stage. A segment whose number
  has a clear bit then passed its on-current through an lvt pfet, whose gate drive is only pf's
  level (about 0.75 V at band 15) with its body at vdd. With every chain pfet 4.8 um wide, band
  15 fine 319 to 320 gave a fine step of 419 ppm at tt, and at ss the sweep reversed eleven times
  (steps of 2,081 to -1,119 ppm of current). Pfets as wide as their current times the number in
  series met tt and still reversed once at ss (825 and -177 ppm, band 15, fine 255 to 256).
- The drawing now keeps the program's split, on-current through nfets only and dumped current
  through pfets only, with each segment's networks factored to one nfet and one pfet a bit. A
  test walks every code through the flattened netlist and fails a drawing whose on-current
  passes a pfet.
- Widening each shared series nfet by the branches it replaces overshot at codes where one
  branch conducts (+62 ppm, smallest step 134 ppm at ss). We kept every nfet at 0.42 um.
- The release run of commit e9c9313 read 339.7 uA in power-down at ff, against 143.5 uA with the
  written DAC in the clean-clone CI run of commit bcfa54c (tt and ss unchanged at 117.0 and
  73.2 uA). The cause is not traced. powerdown_current stays open.

Ring layout
-----------

Checks: ``signoff run signoff/ring.toml --only drc,lvs,pex``, ``signoff extract signoff/ring.toml
ring``, Magic's full-rule count in ``layout/ring.tcl``, and a spacing deck of the extracted ring
with two clock buffers a phase, used while drawing and not kept in the repository (it read the
ring's own nodes, where the spacing bench reads the clock buffers' outputs). Wire figures are the
sum of every capacitor on a ph net in the extraction, coupling included.

- Magic named the GDS top cell ``build/layout/ring``, because a cell saved by path takes the
  path as its name. The script now saves from inside ``build/layout``.
- met3 wires 0.30 um wide around a 0.28 um via2 broke the via's enclosure (m3.4 in the KLayout
  deck, met3.4 in Magic's). They are 0.33 um wide.
- The script's own DRC count read zero while signoff's Magic deck found errors, because it used
  the default rule style. It checks with ``drc(full)`` and fails on any error.
- Tap contact strips ending 0.10 um inside the ptap and ntap rows broke licon.7 in the ``.mag``.
  They end 0.15 um inside.
- Magic in batch mode exits 0 after a Tcl error. The script runs under ``catch`` and exits 1 on
  an error, a missing GDS or a DRC error.
- The first floorplan had the ten phase totals within 0.79 fF but a spacing error of 14.4 ps,
  against 3.3 ps on the schematic, because each phase saw different neighbours. Grounded shields
  between all tracks and at every stage boundary, centred in the gaps, bring it to about 3 ps.
- A shield strap 0.255 um from one output and 0.395 um from the other made the two halves'
  spacings alternate 207 and 215 ps. The strap is centred.
- The first phase track ran past the edge of the vdd rail and carried 0.43 fF more than the
  rest. An empty lane of 0.5 um separates the rail and the first track.
- With full-width tracks and ports on one side edge, every phase carried 16.8 fF of wire against
  the 10 fF that ring_dac was sized for. On that extraction the ring bench at ss reached only
  226.7 to 476.6 MHz, below the 550 MHz that tune_high asks for. Each track now covers its own
  hop, padded to one length of 14.1 um, two phases share a lane where their tracks do not
  overlap, and the ports sit on the output taps along the top edge. That gives 11.7 fF a phase
  (ten within 0.26 fF), and ring_dac's full scale is 31 % higher (design review, third table).
- Moving the shields away from the stage edges put one met1 strap 0.06 um from the en contact
  (met1.2), and a shield tie to the vdd rail 0.13 um from a met3 shield's pad (met2.2). The en
  contact moved along its gate, and the ties sit at fixed places inside each stage.
- The spacing bench's first run read the ring's period from the last 2.5 cycles, which hold only
  three rising crossings, and failed. The period is now read from the end of start-up.
- The spacing bench's capacitor reader took its number from a character range ``+-e`` that also
  holds letters, so a value such as ``2500a`` failed to parse, and ``meg`` read as milli. It now
  reads a number and a unit prefix apart, with tests for each prefix.


Front end
---------

Bench: ``python3 -m rx.bench.frontend`` at tt, ss and ff.

- The vcm divider gave 1.206 V instead of 1.25 V, because the heads and voltage coefficient of
  res_xhigh_po are not in a sheet-resistance estimate. The lower resistor is now 10.2 um long.
- The swing reached 613 mVppd at ff, because stage gain rises at -40 °C. The loads are now 2.0 um
  long (530 ohm), giving 557 mVppd.
- The bias and vcm current read 115 uA instead of 95 uA, because the bench added the 20 uA
  reference again although vdd already supplies it. The extra term is gone.
- Once the sampler was netlisted, its static current landed in the bias figure, because the
  samplers shared the bench's vdd. They now have their own supply in that bench.
- The eye bench with ten clocked samplers cost 9 CPU seconds a bit. It runs one PRBS7 period plus
  30 settling bits, and corner checks use capacitors in place of the samplers.
- A DC-coupled drive into the channel aborted with "timestep too small", because the source's
  0 V level fought the 1.25 V vcm. The bench transmitter is AC-coupled, as the architecture has.
- With the kit's resistor corners the CTLE's swing reached 699 mVppd at ss and its boost fell to
  12.9 dB at ff, because a fixed tail current into poly loads makes the gain follow the resistor.
  The tails now take a current set by a res_high_po resistor, the loads are about 490 ohm and the
  degeneration 1.01 pF, giving 568 mVppd at ss and 13.55 dB at ff.
- The front-end eye at ss stopped on "timestep too small" at the branch of the ideal enable
  sources. en and cal_en are now driven through 1 kohm. ngspice then writes some time points
  twice, and the bench drops a repeat only when its values agree.


Lane
----

Bench: ``python3 -m rx.bench.lane lane`` at tt, and short cuts of its deck.

- The first lane run had 5 ps as the largest time step and needed about 15 Newton iterations a
  point, so 1 ns took 36 CPU seconds. With the step left to the truncation error (20 ps at most)
  12 ns took 32 s. The lane uses that.
- The bias and the ring shared one enable. The starving DAC's mirrors take hundreds of ns to
  settle, so the ring was released with almost no current and stalled near its balanced point
  for the whole run. rx_lane now has a separate bias_en, which bring-up raises before the bias
  wait, and the ring's en follows it.
- With the lane's ring wire estimate (4 fF a phase) the ring ran at 401 MHz on the code that the
  ring bench had found for 500 MHz. The ring's own node capacitance is small, so the estimate
  moves it by 20 %. The code search now loads the ring with the same ring_wires subcircuit.
- The model header swapped only the legacy resistor and capacitor files at ss and ff, so the
  kit's poly resistors and MIM capacitors stayed typical. It now includes the high and low
  parameter files, as signoff's header does.
- The deck saved every node. Saving only the 15 vectors it writes cut 3 % (lane short deck, tt).
- With the default node tolerance of 1 uV the lane needed 7.8 Newton iterations a time point,
  most of its cost. A tolerance of 10 uV and the KLU solver cut the short deck from 388 to
  135 CPU s with the ring within 21 ppm and every crossing within 1.5 ps. With the old RLGC
  ladder the same settings made the lane slower (34,414 against 19,844 iterations), so they
  hold only with the fitted channel.
- BSIM4 bypass cut 19 % but moved the ring by +29,200 ppm, and a 50 ps largest step moved it by
  -2,430 ppm and cost more in rejected points. Neither was taken.

Model
-----

Bench: ``python3 -m rx.bench.model`` at tt, ss and ff.

- The first step-response deck loaded the CTLE with ten drawn samplers and ran for more than 6
  CPU minutes. The samplers' input load is now measured by one .ac and carried as capacitance.
- The first step source rested at -1 while the coupling held the pads at the termination's
  level, which pushed the pads 0.3 V above it. The source now settles 20 ns before the step.
- An AC value printed by ngspice as "-1.12e-13,0.0" (real and imaginary parts) was read as one
  float and stopped the lane bench inside the model. The sampler load is now read as its real
  part, and a value missing from the log fails.
- The model bench cost 445 to 467 CPU s a corner, about two and a half times the 3 minutes
  planned. Five of its transients served the supply and temperature ramps, which gate no row,
  its ring_dac sweep solved all 8,192 codes, and its phase transient ran 48 ns. The ramps now
  run only with ``--ramps`` (``make ramps``, outside CI). The model's DAC sweep solves 92 fine
  codes a band and fills the rest from segment 1's shape, within 2 ppm of the whole sweep. The
  phase transient runs 24 ns with KLU, with offsets within 0.12 ps. It now costs 259, 324 and
  304 CPU s at tt, ss and ff (``signoff sim`` on a shared machine).
- Each ring_dac sweep point took about 15 Newton iterations, because every code step switches a
  unit and moves its source node by about a volt. KLU, a node tolerance of 10 uV and abstol
  1e-10 left the count unchanged, so the sweep was shortened instead.
- A node tolerance of 10 uV in the ring transients saved 12 % more CPU but moved the ring by 13
  to 44 ppm at tt, enough to change which of three codes within 50 ppm of 500 MHz the table
  picks. It was not taken. Neither was a 15 ps time step, which moved the ring by -420 ppm.

- A CTLE degeneration capacitor a tenth of its size gave only 1 to 5 model errors in 10^6 bits
  at ss, since it left 1.4 dB of boost and the high resistors of ss keep more. Such a fault
  could pass after any small change to the model, so the planted CTLE fault draws the
  degeneration resistor ten times long instead, which fails at every corner. Resistors two to
  four times long left no errors at ff, and the eye closed between four and five times.

Logic through the flow
----------------------

Runs: ``python3 -m rx.bench.flow`` (``flow/run.sh``), stopped at or after global route, timed
one corner at a time with global-routing or placement parasitics.

- The first run missed setup by 14.1 ns at the slow corner, in prbs_check's chain of sixteen
  increments and the fll's window-end decision, and hold by 5.7 ns, where the data path's
  reset, deser's clk_half to clk_word handover and offset_cal's sampling of d met a word clock
  about 5 ns late in its tree. deser now runs on clk_r alone and hands its group over a clk_r
  cycle before clk_word rises. offset_cal votes on the group. The fll registers its count, error
  and choices and decides four cycles after the window's end. prbs_check checks every bit at
  once and adds a cycle later.
- Every 16-bit sum and compare missed setup at the slow corner, because the platform maps adders
  onto full-adder cells as ripple carry (0.75 ns a bit at ss_100C_1v60), and ABC built ripple
  compares from maj3 cells (0.7 ns a stage). The flow now maps no adders (Yosys builds
  Brent-Kung) and uses no maj3 cells. A synthesis at 5000 ps in place of 8000 ps gave the same
  slack on every fll path.
- Yosys merges copies of one register with the same inputs, with or without keep attributes, so
  deser's load enables then came from a count of their own. The two-step deser below takes them
  from one count again.
- The clk_word divider, reset to 1, became a set flop with 1.6 ns from clock to Q at the slow
  corner and missed a 2 ns cycle with its own toggle behind it. clk_word became a register fed
  by a separate count, and it drives only the word clock's buffer.
- A reset synchroniser of its own on clk_word made the first valid group come 8 clk_r cycles
  later and broke the window bench. The single clk_r reset stays, since it also holds the
  divider, and the SDC drops only the removal check into clk_word registers.
- Registering pslverr for the access phase alone failed the lane's register test, which reads it
  on the falling edge after the transfer. prdata and pslverr now hold until psel falls.
- The forwarded clock on the clk_word port overlapped clk_word on one net and stopped the tree
  builder (CTS-0114). It is created once the tree is built. Divider buffers of the clkbuf kind
  were taken as an existing tree (CTS-0105), so they are buf_4.
- Detailed route left met3 spacing violations between I/O pins at the die's right edge and the
  grid's via stacks. A core margin of 10 um cleared them, and attempt E's route reached 0
  violations in five iterations, after about 90 CPU minutes.
- The first build of the two-step deser, timed after the clock tree with placement parasitics,
  missed setup by 0.39 ns at the slow corner from count[0] through the 20 load multiplexers of
  pair, and recovery by 0.13 ns from the data path's reset into the clk_half divider, on a net
  that also reached every clk_half and clk_word register. The pair's and quad's load enables
  are now registers of their own without reset, which keeps Yosys from merging the pair's with
  clk_half, a set register of the same input. quad's enable crosses into clk_half a whole clk_half cycle ahead,
  first and pair have no reset, and a third synchroniser stage releases the clk_half and clk_word
  registers a cycle after the dividers.
- Timed at the ring's top code (1.50 ns at the slow corner) on that run's routed database, the
  divider missed by 0.30 ns. Hold repair had put a 1.2 ns delay cell into the count's
  asynchronous reset, and its recovery then took the whole cycle. The count's toggle, an XOR in
  its own loop, missed by 0.08 ns, and the 16-bit word count's carry, 5.5 ns long, left 0.08 ns
  of clk_word's 6 ns cycle there. The count became a Johnson count, one gate in each bit's loop,
  and the word count runs in two bytes with the carry registered a cycle ahead and the Gray code
  taken from the registered count.
- The count's synchronous reset on rst, beside the dividers' asynchronous set on the same net,
  failed Verilator's lint (SYNCASYNCNET). Both dividers reset synchronously as well then missed
  the top code by 0.36 ns at the slow corner on a routed run, through the OR of their set (0.68 ns
  falling). A copy of rst taken a cycle later passed lint and timing but moved the first group a
  clk_r cycle, so the window bench's words no longer matched the model. The count now takes
  count_hold, a second register on the first reset stage, released with rst, and the dividers
  keep their asynchronous set.
- The reset stages' rising Q from the clock, which cannot happen since they are set together and
  each takes 0 or the stage before it, left no slack at the top code through their slow rising
  output (1.25 ns at the slow corner). The constraints now drop that edge, and the release is
  timed.

Logic's rework for energy
-------------------------

Runs: ``flow/estimate.sh`` (unsized, Yosys's default map, ss_100C_1v60, 8 ns), a sized run of
dsw alone or with the packer and the window error count (the flow's ABC speed script and
don't-use cells, placed and repaired by OpenROAD, ss_100C_1v60 with a 5 % derate, no clock tree
and no routing, from a script not kept in the repository), the logic bench and the reset test in
Icarus, and four runs of the flow bench outside CI, A to D (``flow/run.sh``, then OpenSTA at the
slow and fast corners and the top code, and the power at tt with the PRBS run's activity). A
sized range is over three placement densities. dsw had 1,052 flip-flops before this work.

- One select a slot, eight in the chain, with no register between the slot tables and the loop,
  gave -5.90 ns in the estimate and -2.48 ns sized, with 124 flip-flops. A select costs 1.1 to
  1.3 ns sized at ss, since each carry bit drives six carry terms and six result terms, and the
  chain could start only once slot 0's table was ready, about 4 ns after the clock. Slots are
  now composed in pairs before the chain.
- Pairs composed, four selects in the chain, gave -3.09 ns in the estimate and -0.96 ns sized
  (-1.32 to -1.40 ns with the packer), with 124 flip-flops. A pair's table is ready about 5 ns
  after the clock, and four selects follow it. The carry into pair 2 is now composed from slots
  0 to 3 a cycle ahead in early_q, 18 bits, which leaves three selects in the loop.
- Registering the carries out of pair 0 alone (18 bits, 142 flip-flops) left pair 1's table and
  three selects after it: +0.06 ns sized alone, -0.25 to -0.49 ns with the packer.
- Registering the carries out of pairs 0 and 1 (36 bits, 160 flip-flops) left four selects in
  the loop. Sized with the packer it gave -0.10 to +0.03 ns, and +0.78 to +0.86 ns for the same
  logic written differently, so it closed or missed by chance. It was dropped for early_q.
- The carry check before carry_q's register, as in the old stage 4, sat in the loop as about
  three gate levels. The first two structures above gave -7.45 and -7.22 ns in the estimate and
  -3.33 and -2.42 ns sized with it, and once the tables came early it was the worst path
  (-1.33 ns sized). The check now reads carry_q beside the chain and gates the loop with one
  gate at its end.
- Registering each phase's move a cycle ahead (40 bits) still left about 2.9 ns of table logic
  in the loop and missed by 0.76 ns sized.
- Without dsw's output registers the pack and the packer's merge ran in one cycle, limited by
  results_q through the count sum to the packer's word and held bits: -0.10 to +0.42 ns over
  nine sized runs of three structures. The outputs stay registered, 27 flip-flops.
- count_hold as a set flip-flop gave -0.30 ns in an unsized estimate of rx_digital_path with
  clk_r at 1.5 ns. In run A it gave a top-code slack of -0.41 ns at the slow corner, because
  dfstp_1 takes 1.21 ns from clock to Q there, into deser's count. count_hold now has no reset
  pin and takes reset_sync at its first edge (+0.09 ns in the same estimate).
- Without the ``reset_sync ||`` term, slow_rst fell twice after en rose, since count_hold,
  having no reset, could still read low from before the reset at the first edge after it (a
  copy of the RTL in the lane case divided_clocks_at_enable_edges). slow_rst now takes
  ``reset_sync || count_hold``.
- Run A missed setup by 0.18 ns at the slow corner, from results_q to the window error count and
  to the packer's word, in a tree where dsw's output registers had been removed. They were put
  back, and run B met setup with +0.219 ns.
- In run B slow_rst took ``reset_sync || count_hold`` through an or2_2 of 0.73 ns at the slow
  corner, and the top code missed by 0.219 ns. slow_rst is now stored low-true, with a single NOR
  at its register's input.
- Run C, run A's tree at a core utilisation of 60 % in place of 40 % to shrink the die and its
  clock trees, failed global route on congestion (GRT-0232). The utilisation stays at 40 %.
- In run D count_hold, a dfxtp_1 driving six loads, took 0.86 ns from clock to Q, and through a
  nor3b into count_parked the top code missed by 0.028 ns at the slow corner. count_hold is now
  the library's dfxtp_4 in synthesis, and the top code gives +0.064 ns.
- The first clean-clone CI run with the dfxtp_4 (commit 5dff0c7) routed the logic, but the flow
  bench stopped in its power step: the attribution named every register by the ``$_`` suffix
  that synthesis appends, and the hand-placed flip-flop has none. All five flow rows and
  logic_energy gave no value, so signoff/rx.toml ended in SIGNOFF FAIL. A register with no such
  suffix now takes the named net on its Q (``u_path.count_hold``), with a test. The flow bench
  run again on that run's routed database, with ``--reuse``, gave setup +0.245 ns, hold +0.115
  ns, top code +0.064 ns and 18.73 mW.
- The logic missed logic_energy's 10 pJ/bit at tt in every run. Before the rework, in the
  clean-clone CI run of commit 6a284b6, it drew 33.5 mW, dsw 12.43 mW with 1,052 flip-flops and
  the clock trees 12.40 mW. Run A, with dsw's chain but no output registers and nine gates, drew
  19.48 mW with 1,241 flip-flops: dsw 7.00 (133 flip-flops), clock trees 6.02, deser 2.93 (140),
  fll 1.32 (303), packer 0.80 (36), prbs_check 0.63 (72). Run B, the final dsw with ten gates,
  drew 18.61 mW: dsw 7.42, clock trees 5.58, deser 2.89, fll 0.84, prbs_check 0.64, packer 0.49.
  Run D drew 18.74 mW with 1,251 flip-flops: dsw 7.79 (142), clock trees 5.35, deser 2.87
  (140), fll 0.84 (304), prbs_check 0.64 (72), packer 0.49 (36). The gates left offset_cal,
  cal_status and error_counts at 0.009 to 0.042 mW each. What remains is mostly dsw's logic,
  about 6.4 mW, which works out every start phase of every slot from the 40 samples each cycle,
  and deser with its clk_r and clk_half trees, about 4.4 mW. In the clean-clone CI run of commit e5ad680,
  with count_hold as a dfxtp_4, it drew 18.73 mW: dsw 7.73 (142), clock trees 5.41, deser 2.85
  (140), fll 0.83 (304). The row stays open (``logic_energy``).

Second lane and power-down
--------------------------

Benches: the lanes and powerdown benches at tt (``signoff sim signoff/rx.toml lanes`` and
``powerdown``), and operating points of the ring bench's deck in power-down, run outside CI.

- The first power-down run drew 192.7 uA at tt in pd against the 10 uA limit. bias_en low stops
  ring_dac's reference but left its outputs vbp_ring and vbn_ring floating on their decoupling
  (1.31 and 0.24 V in an operating point), and an operating point with each block on its own
  supply put 182.9 uA in the ring. Parking vbp_ring at vdd and vbn_ring at vss while bias_en is
  low left 187.3 uA. The ring's start-up clamp, holding ph[0] low and ph[5] high, drives about
  200 uA from its pfet on ph[5] through stage 1's pfets, which share vp1, into its nfet on
  ph[0]. rx_clock now also releases the clamp while bias_en is low (ring_park). With both, an
  operating point of the ring bench's deck in pd put 0.24 nA in the ring and 31 nA in the forty
  clock buffers at tt, but there the released ring left its phases between the rails, where the
  forty clock buffers' first stages conduct, and the IP drew 446 uA. rx_clock now also pulls
  every phase low while bias_en is low (ring_floor, one minimum nfet a phase, which the ring
  bench carries as load). The IP then drew 117.0 uA at tt and 143.5 uA at ff, still decaying by
  about 1 % in 0.5 us at the end of the 3 us run (powerdown bench outside CI). We have not split
  what remains by block. Two parts are likely. The termination's divider keeps its top on vdd
  and, with the bench's transmitter coupled through 100 nF, charges those capacitors for about a
  millisecond. The clock buffers' second stages see first-stage outputs that settle between the
  rails with the phases low (29 uA in the forty buffers at 1 us in a ring bench deck taken into
  pd). ``powerdown_current`` stays open.
- An operating point of the IP in pd read 0.50 mA a lane in the samplers and 54 uA in the
  retimers, because it placed each SR latch and keeper at its metastable point. The powerdown
  bench therefore runs the IP first and asserts pd in a transient.
- With the user's pfet mirror as the 20 uA reference, the lanes bench ran the ring 4,107 ppm
  slow, because the mirror delivered 19.91 uA at tt and the codes were trained for 20. The lanes
  bench keeps the lane bench's ideal reference, and the pfet mirror (W=32 L=2, within 0.3 % at
  every corner) stays in the powerdown bench, where its compliance is the point.
- A switch at each end of the termination's divider made the model bench's CTLE transient stop
  at ss on a time step too small. The divider now has its nfet switch at the bottom only, vcm
  moves 3 to 5 mV against the divider without a switch, and in pd vcm floats up to vdd.
- The 117.0 uA at tt was the termination's divider charging the transmitter's two 100 nF
  couplings a lane from vdd, 60.6 uA a lane with a time constant of 1.7 ms, which the bench's
  3 us transient took for a settled current. rx_term now opens its divider at both ends in pd, a
  pfet (W=16) at the top of R3 beside the nfet at the bottom of R4, with an inverter inside the
  cell so that its ports stay as they were. A keeper of two res_xhigh_po resistors at the
  divider's ratio (W=1, L=244 and 612, 1.0 uA a lane at tt) holds vcm at its run value through
  any pd. The powerdown bench now reads the IP at its operating point in pd, each block on its own
  probe, and reads 2.09, 3.55 and 2.50 uA at tt, ss and ff.
- The first operating point of rx_term in pd put vcm at 0.43 V at tt with the keeper, 0.23 V
  with KLU, and 1.296 V once a zero-volt source stood beside any ESD diode. The kit's diodes carry
  rs = 600e-12 against an instance area of 40, a series conductance near 7e10 S, and the solver
  left microamperes unresolved at a pad that nothing else holds firmly. The powerdown and wake
  benches put a zero-volt source between each pad and its diode in their copy of rx_term. In run
  the same error reaches the benches that simulate rx_term unchanged: an operating point of the
  front end at tt read vcm 1.244 V against 1.286 V with the sources in place.
- An operating point of the whole IP in pd with KLU failed gmin and source stepping and ran past
  15 minutes in ngspice's transient operating point. The sparse solver converged in under a
  minute, and the powerdown bench uses it.
- .nodeset did not keep the samplers' SR latches out of their balanced point, because ngspice
  reached the operating point through gmin stepping (0.50 mA a lane in the samplers). The bench
  holds each latch with .ic for the operating point and then runs 20 ns with them free.
- Currents read at one time point of that run moved by 0.2 uA in rx_term, because the 100 nF
  couplings turn the solver's smallest voltage steps into current. The bench averages over the
  last 10 ns with steps of up to 1 ns.
- The wake transient with the channel between the couplings and the pads held the solver near
  8 ps steps after the wake (3 CPU-minutes for 0.5 us). The wake bench leaves the channel out; below
  1 MHz it is a few ohms in series beside 100 nF. The earlier switch's "time step too small" in
  the model bench's CTLE transient at ss did not return with this switch and keeper (model bench,
  ``signoff sim signoff/rx.toml model --corner ss``).
- The block probes first stood in rx_clock and rx_datapath themselves, a zero-volt source in each
  block's supply. The lane bench then stopped at tt on a time step too small 89 ns into its
  transient, at the ring's probe, and at ss at an ESD diode 94 ns in. At ff the same deck with the
  old termination ran 793 CPU-s against 415 without the sources, its eye 0.880 UI against 0.954
  (lane decks of ``signoff sim signoff/rx.toml lane`` rerun in ngspice alone). The parents carry
  no probe now, and the powerdown bench puts them into its own copy of the parents' text.
- With the divider's top switch and keeper, the lane's operating point at ff failed gmin and
  source stepping and fell to a transient start, which left the CTLE's outputs equal and gave 44
  errors in 103 bits, eye 0.005 UI. The same operating point converged as a plain op, so the
  trouble is the path the solver takes. The lane and lanes decks give each termination a
  .nodeset (vcm 1.3 V, the switch's gate at 0 and its drain at vdd), with which the ff lane gave
  0 errors in 127 bits and an eye of 0.957 UI. The sparse solver in place of KLU also converged
  (0.958 UI). A zero-volt source before each ESD diode in the lane's deck did not help there: the
  tt and ff lanes stopped on a time step too small at an ESD diode 88 ns in.

Second lane in the logic
------------------------

Bench: the flow bench on a snapshot of the two-lane logic, outside CI.

- Lane b's clk_half registers (word_phase, previous, quad) first took their reset from lane b's
  word reset, released on clk_word. That release has one clk_half cycle to reach them, and after
  global route the repair left -1.05 ns of recovery slack on 61 reset pins of lane b's deser
  (first flow run, stopped at global route). Those registers hold nothing beyond a word, so they
  now take no reset, and the first group marked valid after the release comes two words later,
  when quad holds samples taken after it. The rerun met every timing row with +0.144 ns of setup
  slack at the slow corner.

Valid after calibration
-----------------------

Bench: the logic bench (``python3 -m rx.bench.logic``, RTL in Icarus on the stand-in tt ring
curve) and a front-end transient run once outside CI.

- Bring-up dropped cal_en and entered run on one ref_clk edge, and valid_enable followed an edge
  later and reached clk_word through two flip-flops. valid therefore rose about 32 ns after
  cal_en fell, against the data path's 60 ns from d to word, so the first words flagged valid
  held the samplers' decisions on their own offsets. No case saw it, because the bench turned its
  stream on and enabled the checker only after 4 us of run.
- first_valid_words_after_calibration enables the checker with enable and checks every valid
  word against PRBS7 from the first on, through bring-up and through the recalibration after a
  lost lock. The bench's samplers decide on their offsets for 1 us after cal_en falls. On the
  old RTL, with the stream on from reset in a first version of the case, valid rose 24 and 39 ns
  after cal_en fell, PRBS_ERRORS read 661, and 661 and 634 bits of the valid words broke PRBS7
  after the two calibrations. The case as kept gave 25 and 32 ns and 663 errors with the fix
  undone (restart_wait).
- The CTLE restarts more slowly than its stages' time constants suggest. Its output came within
  2 mV of the same deck with cal_en held low 42, 67 and 96 ns after cal_en fell at ff, tt and
  ss. Two ss runs with a 0.1 ns fall of cal_en stopped on a time step too small, so the ss
  figure is from a 1 ns fall, counted from its end.
- valid now waits 141 ref_clk cycles (1.128 us) after cal_en falls, which is the 1 us that
  bring-up gives the CTLE to settle into calibration plus 128 ns for the path. The case then
  gave valid 1,159 and 1,150 ns after the fall and no wrong bit. The wait costs eight
  flip-flops on ref_clk, about 80 uW with their share of the clock tree by the Liberty's
  clock-pin energy (0.04 pJ/bit over 2 Gb/s). In the clean-clone CI run of commit 578e544 the
  routed logic had 2,116 flip-flops and drew 17.455 pJ/bit, against 2,108 and 17.26 before.
  enable_dropped_mid_word now waits for valid before it drops enable.

Tolerance sweeps
----------------

Bench: ``make tolerance`` (``python3 -m rx.bench.tolerance``) at tt, ss and ff.

- The first jitter sweep at tt ran 5.7 CPU minutes in each of its two workers without finishing
  one frequency. After every error the error count searched the whole rest of the stream, so a
  run with E errors in N bits cost E times N comparisons, and the bisection starts at 8 UI pp
  where many bits are wrong. The count now searches chunk by chunk and may stop at a limit (1
  error in the jitter bisection, 10,000 in the offset sweep). A point at 8 UI pp now costs
  about 10 CPU s. The model bench uses the same count, so a closed eye reports its errors in
  place of running into its time-out.
- The offset sweep stopped at the first failing offset, which at 10^6 bits is one error and
  shows nothing of how errors grow. It now runs three offsets further.
- The measure step left the last run's inputs in place while it ran, so a sweep could have read
  stale inputs after a failure. It now deletes them first and writes its error where its report
  would have been, so that the plot fails on it too.

Reference input
---------------

Bench: ``python3 -m rx.bench.reference`` (``signoff sim signoff/rx.toml reference`` and
``reference_ring``), schematic bias, extracted ring.

- The ring, lane and lanes benches fed iref from an ideal 20 uA source, which lifted the pin as
  high as the bias needed. In the bias the path's switch, an nfet of W=2 gated by bias_en, sat
  above the M12 and M1 diode stack at about 0.82 V. At ss, 1.71 V and -40 °C it had 0.89 V of
  gate drive less its raised threshold, and passed 20 uA only with the pin at 3.28 V. A pfet
  mirror of W=32 L=2 on the IP's supply, the user's source of the powerdown bench, then
  delivered 12.53 uA with the pin at 1.64 V, and the ring's top code gave 436.9 MHz against at
  least 550 MHz. Its lowest codes ran too slowly for the curve's 24 ns transients, so the range
  and the 500 MHz code's spacing could not be read. The crossed-corner figure of 610.6 MHz had
  come from the ideal source.
- The switch now sits in M1's source, where its gate has the whole supply at every corner, and
  the pin is the stack's own diode. It drops about 2 mV at 20 uA, and M15, a switch of half its
  size under the DAC reference M4, drops the same at 10 uA, so vbp_dac is unchanged to five
  digits with an ideal source at tt, ss and ff. The pin now sits at 0.72 to 0.83 V over every
  crossing of 1.71 to 1.89 V and -40 to 125 °C at tt, ss and ff, where the mirror delivers 19.90
  to 20.02 uA. At ss, 1.71 V and -40 °C the ring spans 295.8 to 606.9 MHz with 500 MHz at band
  10 fine 426 and spacing 196.6 to 204.0 ps there.
- The benches feed iref from that mirror now. Its output conductance moves the reference with the
  supply, which raised the ring's supply sensitivity from 24.4, 159.3 and 55.7 ppm/mV at tt, ss
  and ff to 41.1, 165.5 and 45.6 (clean-clone CI run of commit 578e544).
- With the mirror the two-lane deck's operating point at tt failed dynamic and true gmin
  stepping and source stepping under KLU, and ngspice fell back to a transient start. That left
  each lane's vcm at 0.60 and 0.48 V against 1.30 V, on couplings that settle over
  milliseconds. The lanes still gave 0 errors, but the supply carried 0.67 mA less than the same
  deck with an ideal source, and the bench read 8.22 pJ/bit against 8.82 (CI run of commit
  578e544 and its deck rerun with the ideal source, outside CI). Nodesets on the reference's
  nodes and the pads, more iterations, more gmin or source steps and a larger gmin did not help.
  The sparse solver converged, but its transient had not finished after 15 minutes, against 8.3
  CPU minutes under KLU, and was stopped. A 1 Tohm shunt on
  every node (rshunt) lets dynamic gmin stepping finish with vcm at 1.299 V, and the lanes bench
  at tt then gave 0 errors, eyes of 0.911 and 0.915 UI and 8.83 pJ/bit in 734 CPU s of transient
  (``signoff sim``, outside CI). The lane and lanes benches now fail when the log shows a
  transient start.
- ``make lanes`` on commit 65bb680 gave no figure. At ss the transient had not finished within
  the bench's 80-minute time-out, and at ff the operating point failed every stepping with the
  shunt and the transient start stopped on a time step too small. Both stay open.
