Benches
=======

Each bench is a Python module that signoff runs for its rows, or that a make target runs outside
signoff. The rows' figures are in the datasheet, section Specification.

The benches
-----------

.. list-table::
   :header-rows: 1
   :widths: 14 28 58

   * - Bench
     - Command
     - What it runs
   * - ring
     - ``python3 -m rx.bench.ring``
     - range, gap, fine step over mismatch samples, phase spacing, the excursion through four
       code changes and the supply sensitivity of bias, ring_dac, ring and clock buffers
   * - reference
     - ``python3 -m rx.bench.reference pin``
     - the bias fed by the user's pfet mirror on the IP's supply, its operating point at each
       crossing of 1.71 and 1.89 V with -40 and 125 °C, the current delivered and the pin's
       voltage
   * - reference_ring
     - ``python3 -m rx.bench.reference ring``
     - at ss, 1.71 V and -40 °C, the pin, the ring's top code, then the ring bench's short
       sweep and curve for the range and the spacing at the 500 MHz code
   * - spacing (``signoff/ring.toml``)
     - ``python3 -m rx.bench.spacing``
     - the extracted ring alone, biased by a mirror of kit devices and loaded by the 4 fF port
       wire estimate, the power-down pull-downs and four clock buffers a phase, set to 500 MHz by
       its reference current, then the largest deviation of an adjacent phase spacing from
       200 ps
   * - sampler
     - ``python3 -m rx.bench.sampler bench``
     - one mismatch sample. Offset calibration as offset_cal runs it at the calibration common
       mode, then the trip point after a 0 and after a 1, and the resolution time
   * - model
     - ``python3 -m rx.bench.model``
     - the blocks that the model reads, then the loop from cold and 10^6 bits at +2000 and
       -2000 ppm (the supply and temperature ramps with ``--ramps``)
   * - lane
     - ``python3 -m rx.bench.lane lane``
     - the model's steps, the fll and offset_cal RTL trained on the model, then the whole
       transistor lane on those codes
   * - lanes
     - ``python3 -m rx.bench.lanes``
     - the model's steps and training for both lanes, then rx_lane2 on transistors through two
       channels at +1000 and -1000 ppm, fed through the package and grid impedance
   * - powerdown
     - ``python3 -m rx.bench.powerdown``
     - rx_lane2 taken into power-down as the logic does, its supply current settled, and at tt
       lane b's share of the running current
   * - logic
     - ``python3 -m rx.bench.logic``
     - every cocotb module in ``bench/logic/`` around the model
   * - reset
     - ``python3 -m rx.bench.reset``
     - rx_digital in Icarus after reset, with d unknown at first
   * - flow
     - ``python3 -m rx.bench.flow``
     - rx_digital through ``flow/run.sh`` on every core the process may use, then OpenSTA on the
       routed database with its SPEF one corner at a time, at 500 MHz and at the ring's top
       code, and the power at tt with the switching of a PRBS run in run
       (``bench/logic/activity.py``)

The ring bench's method is in "The clock", section How the ring bench measures the clock. The
flow bench's is in "The logic", section Through the flow.

Lane bench
~~~~~~~~~~

The lane bench runs the model without its ramps and on a short stream of 20,000 bits, since it
reads no error count from it. Then ``rx.bench.train.train`` brings the fll and offset_cal RTL up
in Icarus on the model's ring table and sampler offsets. The ring starts from its enable, and the
transmitter sends a preamble of 13 bits, the 127-bit PRBS7 and 18 tail bits at +1000 ppm through
the channel. The retimed d[9:0] is sampled on each rising edge of clk_r and fed to the data path
RTL in Icarus. The recovered bits are aligned with those sent and compared.

The script prints the ring's error against 500 MHz and the model eye's agreement with the
lane's. It exits non-zero on a missing module, figure or netlist, a failed calibration, a failed
simulation or a garbled waveform file.

Lanes bench
~~~~~~~~~~~

Both lanes of rx_lane2 run on one extracted ring, each through its own channel. Lane a gets
PRBS7 at +1000 ppm and lane b PRBS7 from another seed at -1000 ppm, 430 ps later. The codes and
both lanes' trims come from the logic trained on the model at the same corner. Both lanes and the
clock draw from one board supply through 0.5 ohm and 1 nH of package and grid, with the IP's own
400 pF of MIM decoupling inside rx_lane2, so that each lane's switching reaches the other and the
ring. CI runs tt, and ``make lanes`` runs ss and ff outside CI.

Model bench
~~~~~~~~~~~

The model samples the channel and CTLE step response on the ten measured phases with the trimmed
offsets, with 0.03 UI rms Gaussian jitter on every data edge. It recovers the bits by the window
rule and compares them with those sent. It has no noise and no sampler mismatch, and 10^6 bits
prove no low error rate.

The model bench measures the ring on its extraction, with the ring bench's curve of six
transients. Its ring_dac sweep solves segments 0 and 1 of fine whole and both ends of every
other segment, and fills the rest from segment 1's shape, within 2 ppm of the whole sweep. The
ring bench now does the same. The smallest margin of one run of 10^6 bits moves by about
0.01 UI for a sub-ppm change of the ring, which is why it read 0.101 UI at ss against 0.111 UI
before the sweep was shortened.

The supply and temperature ramps run outside CI (``make ramps``). At a fine rail the loop moves
one band and sets fine to the code of equal DAC current. Before the DAC's full scale rose, the
schematic's band ratios were 520 to 680 ppm below the ratios of unit counts that the loop uses,
and the ramps still leave more than 600 ppm after a move. This is listed as open (fll_drift),
where the ramps' last figures are.

Power-down bench
~~~~~~~~~~~~~~~~

The bench holds the two-lane IP in power-down as the logic does, with the codes and trims driven
and the transmitters quiet on their 100 nF couplings. It starts from the operating point with
every sampler latch and retimer flip-flop set into one of its states, runs 20 ns with the latches
free and averages each current over the last 10 ns. The user's 20 uA reference is a pfet mirror
from the board supply. A zero-volt source in each block's supply, put into the bench's own copy
of rx_clock and rx_datapath, gives the current by block. The bench fails unless the blocks and
the reference add up to the supply, every latch is still resolved and the two quarters of the
window agree.

Lane b's share of the running current is a transient of about 1,000 CPU-s that no row reads, so
it runs only in ``make powerdown``, at tt and band 9 fine 16, averaged over six clk_r periods
with both lanes and with lane a alone.

``make wake`` runs one lane's front end (quiet transmitter with its couplings, rx_term, bias and
CTLE) from its operating point in power-down, raises bias_en and lane_on together and reads the
CTLE's input common mode against its run value at the end of bring-up's 10 us bias wait, at tt
and ss. The channel is left out, because it held the solver at steps near 8 ps for the whole
10 us, and at these frequencies it is a few ohms beside 100 nF.

Spacing bench
~~~~~~~~~~~~~

The spacing bench runs the extraction alone, biased by a mirror of kit devices and loaded by both
lanes' clock buffers, four a phase. It searches the reference current for 500 MHz in two or
three runs. Besides ``spacing.error_ps`` it prints the extracted wire a phase, coupling included,
as ``wiring_min_ff`` and ``wiring_max_ff``. ``signoff run signoff/ring.toml`` also reports DRC in
the KLayout deck and Magic's full rules, LVS in Netgen and the area as ``ring.area_um2``.

Flow settings
-------------

The platform holds back 20 % of every routing layer in global route, which then put nearly all
wire on met1 and met2 beside the cells' pins (42.9 % of met1's derated capacity used, met3 8.4 %
and met4 11.0 %). Detailed route's first pass found 12,257 violations, 7,069 of them met1
shorts, and took 5,111 CPU-s to clear them on two threads. ``flow/global_route.tcl`` now holds
back 70 % of met1 and 40 % of met2, which moves wire up to met3 and met4. We measured each
setting on two threads from one synthesis and one placement, outside CI, on a machine whose
other cores were busy, so the same step's CPU varied by up to 20 % between runs.

.. list-table::
   :header-rows: 1
   :widths: 34 14 22 14 16

   * - Held back in global route
     - Global route (CPU-s)
     - Detailed route, violations by pass
     - Detailed route (CPU-s)
     - Result
   * - 20 % on every layer (the platform's)
     - 423
     - 12,257 first
     - 5,111 (CI run of commit bb2e052)
     - 0 violations
   * - placement density 0.45, layers as the platform's
     - 437
     - 12,146 first
     - stopped in the first pass
     - no gain
   * - met1 50 %
     - 440
     - 8,984, 4,876, 4,713
     - stopped
     -
   * - met1 60 %, met2 30 %
     - 553
     - 7,135 to 0
     - 2,163 before antenna repair
     - stopped in antenna repair
   * - met1 70 %, met2 40 % (taken)
     - 452
     - 6,405 to 0, then antenna repair
     - 2,752
     - 0 violations, every flow row met
   * - met1 85 %, met2 50 %
     - failed
     -
     -
     - global route stopped on a clock net (GRT-0183)

The lower placement density gained nothing, because timing-driven placement raises the density
near 0.55 again. After the route, antenna repair puts in about 10 diodes and routes again, about
955 CPU-s, which we keep. Pin access runs once in global route and again in detailed route, about
290 and 310 CPU-s, and no setting of the flow skips it. The fill, the GDS merge and the final
report's IR-drop analysis cost about 5 CPU-s together and stay, since ``doc/logic_layout.png`` is
drawn from the merged GDS.

Costs and time-outs
-------------------

We measured each bench alone at its worst corner with ``signoff sim signoff/rx.toml BENCH
--corner C -j 1`` (``signoff/ring.toml`` for spacing) under ``taskset`` to one core, on the design
of commit bb2e052 with the benches' inner runs as below. CPU is user and system time of the whole
command. The figures of every row agreed with the release run of commit e9c9313 to the printed
digit.

.. list-table::
   :header-rows: 1
   :widths: 12 34 30 12 12

   * - Bench
     - CPU, one core each (s)
     - Before, 3 ring runs and 2 model runs at once (s)
     - Runs in CI
     - Time-out (minutes)
   * - ring
     - 397 at tt, 540 at ss, 516 at ff
     - 554 at tt beside the model bench, 567 to 638 in the release run
     - tt, ss, ff
     - 40
   * - model
     - 225 at tt, 236 at ss
     - 246 at tt beside the ring bench, 211 to 248 in the release run, 271 to 341 under the CTLE
       fault
     - tt, ss, ff, and again under the CTLE fault
     - 16
   * - lane
     - 514 at ss, 549 at ff, of which the transistor lane 294 and 359
     - the transistor lane 317 to 391 in the release run
     - tt, ss, ff
     - 40
   * - lanes
     - 984 at tt, of which both lanes 832
     - both lanes 846 in the release run
     - tt
     - 80
   * - sampler
     - 10.9 to 17.2 a sample, 306 for the 24
     - 11.5 to 14.4 a sample in the release run
     - 24 samples at tt, and again under the trim fault
     - 2
   * - logic
     - 234
     - 250.8 in the release run
     - once, and again under the window fault
     - 15
   * - reset
     - 9
     -
     - once
     - 3
   * - reference
     - 0.5 a crossing
     -
     - four crossings at each of tt, ss, ff
     - 2
   * - reference_ring
     - 186 at ss, -40 °C, two runs at once, outside CI
     -
     - ss at -40 °C
     - 15
   * - spacing
     - 61 at ss
     -
     - tt, ss, ff, and again under the wire fault
     - 10

Every time-out is at least twice its bench's CPU at the worst corner, so that a bench alone on
one core of a machine twice as slow still finishes. The ring, lane and lanes benches keep more,
since on two cores they share the machine with another bench and the flow's two threads. The flow's and the power-down bench's are
set apart.

- The ring bench runs half the cores it may use as ngspice at once, at most three, and the
  model's ring table at most two. On two cores, where signoff runs two benches at once, that is
  one run at a time. Three runs at once on two cores shared each core and its caches: the ring
  bench at tt took 554 CPU s beside the model bench, against 397 s one run at a time and about
  380 s for its decks run one by one. An 8-core machine still runs three and two.
- Nothing that these benches simulate is read by no row. The ring bench's time goes to the four
  code-step transients (34 s each at tt), the six curve transients (16 to 19 s each), the 48 ns
  spacing transient (34 s), the two supply transients (19 s each), the DAC sweep (20 s), the
  eight mismatch sweeps (5 s each) and the four DAC tails (2 s each). Its other figures come
  from these runs at no cost.
- The model bench's time goes to the ring table (the DAC sweep and six curve transients, about
  130 s), the phase transient (17 s), the step response (9 s) and the sampler (about 10 s). Each
  run of 10^6 bits takes about 6 s. The lane and lanes benches repeat the block measurements
  and the ring table, 150 to 220 s a corner with training, which takes 4 s. All of it feeds
  the trained codes or the model's eye.
- The faults rerun the logic bench once, the model bench at tt, ss and ff, and 24 sampler
  samples. No shorter bench has a row that these faults move: the reset bench sees unknown
  outputs only, and every row of the model is at all three corners. The model's own trim code
  follows the sign of the step it measures, so a swapped trim should move none of its rows (not
  run).

The lane's budget is about one CPU second a simulated bit, and it took 1.86 and 2.27 at ss and
ff in these runs. Section Lane cost below gives why the lane does not reach it.

Block benches
-------------

Figures from each block's own bench, schematic, at the corner's calibration common mode.

.. list-table::
   :header-rows: 1
   :widths: 30 30 14 13 13

   * - Block
     - Figure
     - tt
     - ss
     - ff
   * - CTLE (``python3 -m rx.bench.frontend --eye --load capacitors``)
     - boost DC to 500 MHz (dB)
     - 15.45
     - 16.81
     - 13.55
   * -
     - output swing (mVppd)
     - 432
     - 568
     - 316
   * -
     - supply current (mA)
     - 2.29
     - 1.86
     - 2.87
   * -
     - output common mode (V)
     - 1.517
     - 1.442
     - 1.590
   * - termination (``python3 -m rx.bench.frontend``)
     - differential (ohm)
     - 99.97
     - 117.8
     - 84.5
   * - sampler (rx.bench.sampler's trip-point and resolution measures, no mismatch, called from
       a script not kept in the repository)
     - mean trim step, codes 16 to 48 (mV)
     - 3.26
     - 2.81
     - 3.45
   * -
     - trim range (mV)
     - -104 to +104
     - -88 to +90
     - -110 to +112
   * -
     - resolution time for 10 mV (ps)
     - 211.4
     - 276.0
     - 171.1
   * -
     - hysteresis (mV)
     - 3.25
     - 1.25
     - 5.0
   * - retime_ff (``python3 -m rx.bench.retime``)
     - clock to q, rising and falling (ps)
     - 104, 149
     - 134, 189
     - 84, 124

These include the kit's resistor and capacitor corners. The CTLE's tails take a current set by a
poly resistor, so its gain no longer follows the resistor corner. The termination does, and is
listed as open. The retime_ff row comes from an earlier run of its bench, made before the
resistor and capacitor corners were in the header. retime_ff has no resistor or capacitor.

Crossed corners
---------------

Each block's shortest bench was run once outside CI at the crossings that the specification's
ranges allow. The ring's figures come from ``python3 -m rx.bench.ring --short --corner NAME`` on
the extracted ring (after ``make extract``), fed by the user's pfet mirror on the IP's supply,
run once outside CI on the working tree of the reference input's repair, and the others from
schematics. The others come from a
script, not kept in the repository, that called rx.bench.frontend's, rx.bench.sampler's and
rx.bench.retime's measures at each crossing. The locked corners stay as they are, and each miss
is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Block and figure
     - ss, 1.71 V, -40 °C, passives high
     - ff, 1.71 V, 125 °C, passives low
     - ss, 1.71 V, 125 °C, passives low
     - ff, 1.89 V, -40 °C, passives high
     - Budget
   * - ring range (MHz)
     - 295.8 to 606.9 (miss)
     - 374.8 to 738.4
     - 327.4 to 622.1 (miss)
     - 337.2 to 757.1
     - 380 to 650
   * - ring phase spacing (ps)
     - 196.6, 204.0
     - 199.0, 202.7
     - 198.4, 203.7
     - 198.8, 202.9
     - 175 to 225
   * - CTLE boost (dB)
     - 17.46 (miss)
     - 12.79 (miss)
     - 12.52 (miss)
     - 18.55 (miss)
     - 15 +-2
   * - CTLE swing (mVppd)
     - 611 (miss)
     - 254 (miss)
     - 253 (miss)
     - 747 (miss)
     - 300 to 600
   * - CTLE output common mode (V)
     - 1.459
     - 1.446
     - 1.450
     - 1.585
     - at least 1.2
   * - termination (ohm)
     - 111.0
     - 89.6
     - 89.3
     - 111.4
     -
   * - sampler trim range (mV)
     - -91 to +92
     - -98 to +100
     - -88 to +92
     - -110 to +112
     - +-60
   * - sampler resolution time (ps)
     - 252.0
     - 228.8
     - 275.7
     - 171.1
     - 300
   * - retime_ff clock to q, rising and falling (ps)
     - 128, 195
     - 101, 142
     - 134, 189
     - 84, 124
     - 250

The ring's rows were rerun on the two-lane load with ring_dac's raised full scale. The ring has
no kit resistor or capacitor in its path, so the passives do not move it. At ss its top code
meets the 550 MHz limit but not the 650 MHz budget, at 125 °C and at -40 °C, since a larger full
scale would take the ff top code past the 769 MHz at which the flow times the loop's count path.
The halves of the drawn ring lock at every crossing, where the schematic ring with its wire
estimate drifted to 169.8 and 235.1 ps at ss and -40 °C. The CTLE's boost rests on the
degeneration's RC zero, which moves with the passives independently of the process, so holding
it needs a boost trim.

Planted faults
--------------

Each fault is a patch that signoff applies to a copy of the project, rebuilds and reruns its row
at every corner. The figures are from the clean-clone CI run of commit bcfa54c, apart from the
clean phase_spacing figure (3.43 to 4.92 ps). That one entered the record with commit 468ec37 and
differs from the 2.97 to 3.85 ps that the spacing bench gave in the run of commit bcfa54c.

.. list-table::
   :header-rows: 1
   :widths: 30 22 12 12 24

   * - Fault
     - Patch
     - Row
     - Clean
     - Faulted
   * - a window with a late edge at e4 moves on by 5, as if there were no edge
     - ``tests/faults/window_rule.patch``
     - logic_bench
     - 0 failed tests
     - 1 failed test (window_plus_2000_ppm)
   * - the trim buffers' outputs swapped in the sampler leaf, so every code step lowers the trip
       point
     - ``tests/faults/sampler_trim_polarity.patch``
     - offset_after_trim
     - worst 6.625 mV
     - 105.1 to 127.9 mV over 24 samples at tt, codes at 0 or 63
   * - ctle_stage's degeneration resistor drawn 20 um long for 2 um (about 6.9k for 1.0k)
     - ``tests/faults/ctle_degeneration.patch``
     - ber_plus
     - 0 errors
     - 362,080 to 369,059 errors in about 10^6 bits at tt, ss and ff (model, estimate)
   * - one phase's track of the drawn ring along a long detour (``signoff/ring.toml``)
     - ``tests/faults/ring_long_wire.patch``
     - phase_spacing
     - 3.43 to 4.92 ps
     - 55.1 to 93.0 ps

The trim reversal sits in the sampler leaf, which all ten samplers of the lane share, because the
sampler bench simulates the leaf alone. The sampler bench assumes the product's polarity, as
offset_cal does, so a reversed trim runs its code to a rail. A CTLE degeneration capacitor a
tenth of its size left 1 to 5 model errors at ss, too close to pass, so the planted slip is the
resistor.

Code changes and supply steps
-----------------------------

``make codestep`` runs the transistor lane at tt twice, each with one code change in the middle
of bit 40 of the PRBS7 block, every code bit switching through a 100 ps edge. The trims and the
trained code come from the logic on the model, as in the lane bench. The run was made once, on
the committed DAC, outside CI.

========== ============================ ======== ======== ========== ====== ======== ======
Run        Change                       Ring     Ring     Furthest   Errors Bits     CPU s
                                        before   after,   period
                                        (MHz)    mean     after
                                                 (MHz)    (ppm)
========== ============================ ======== ======== ========== ====== ======== ======
fine step  band 8, fine 255 to 256      498.680  498.487  -875       0      127      570
band move  band 7 fine 511 to band 8    502.177  500.627  -3,509     0      127      564
           fine 290
========== ============================ ======== ======== ========== ====== ======== ======

The model's table puts the band move at +376 ppm. The ring reads 3,088 ppm slow on average over
the 100 ns that follow, the fine units' lag after a band move. On the DAC before its rework the
same runs (band 9 fine 0 to band 8 fine 207 for the move) read -12,183 and -24,871 ppm on
average after the change, also with no error in 127 bits. 127 bits prove no low error rate.

``make supplystep`` runs the model at tt with the data at +2000 and -2000 ppm and the ring moved
by a 50 mV supply step at the stream's start. The step is held for the whole stream and, in a
second run, corrected by the loop at 210 ppm a 32.8 us window. Each point is 10^6 bits with
0.03 UI rms random jitter and the channel's ISI, no noise and no sampler mismatch, so the counts
are model estimates. The inputs are those of the committed DAC at tt.

=================================== ==================== ===================== =====================
Sensitivity (ppm/mV)                Ring step (ppm)      Errors, held          Errors, corrected
=================================== ==================== ===================== =====================
104 (the worst corner's, ss)        +5,200 and -5,200    0 in each of four     0 in each of four
                                                         runs                  runs
298 (the DAC before its rework)     +14,900 and -14,900  0 in each of four     0 in each of four
                                                         runs                  runs
=================================== ==================== ===================== =====================

Schematic and drawn ring side by side
-------------------------------------

================================== ============== ============== ============== ==============
Figure                             tt, schematic  tt, extracted  ss, schematic  ss, extracted
================================== ============== ============== ============== ==============
wire inside the ring a phase (fF)  none           11.62 to 11.88 none           11.62 to 11.88
range over codes (MHz)             454.35 to      329.27 to      448.98 to      327.83 to
                                   907.78         687.79         809.39         622.63
500 MHz code (band, fine)          1, 216         9, 45          2, 120         9, 299
frequency at that code (MHz)       500.01         500.04         500.02         500.01
phase spacing at 500 MHz (ps)      197.62, 203.88 198.57, 203.37 197.39, 204.18 198.50, 203.62
ring and DAC current at 500 MHz    781.7          991.5          784.7          989.4
(uA)
================================== ============== ============== ============== ==============

All four columns come from the ring bench on the drawing of commit e9c9313, both lanes' clock
buffers and port wires on the ring, run outside CI: ``signoff sim signoff/rx.toml ring --corner
tt --schematic`` and ``--corner ss --schematic`` for the schematic ring, and the same without
``--schematic`` for the extraction. ring_dac's full scale is set for the drawn ring, so the
schematic ring's lowest code lies near 450 MHz, and at tt the schematic ring misses tune_low
(454.35 MHz) and tune_gap (9,668 ppm), which we did not trace. The drawn wire slows the ring
by about a quarter at one code, and the ring and DAC draw about 27 % more current at 500 MHz.

Lane cost
---------

The lane holds 1,210 BSIM4 devices, 440 of them in the samplers' trim path, and its cost is
device evaluation. We measured each change on the first 40 ns of the tt lane deck (schematic),
on one machine shared with other runs, so only rows run at the same time compare. The scripts
that cut and timed the deck are not kept in the repository.

.. list-table::
   :header-rows: 1
   :widths: 34 16 38 12

   * - Change
     - CPU s, 40 ns deck
     - Effect on the figures
     - Taken
   * - save only the 15 vectors written
     - 400 to 388
     - none
     - yes
   * - node tolerance 1 uV to 10 uV
     - 388 to 175
     - ring -28 ppm, crossings within 0.4 ps
     - yes
   * - KLU in place of Sparse
     - 388 to 293
     - ring -17 ppm, crossings within 1.4 ps
     - yes
   * - both of these
     - 388 to 135
     - ring -21 ppm, energy +0.01 %, crossings within 1.5 ps
     - yes
   * - preamble 21 to 13 bits, tail 24 to 18 bits
     - 172 to 158 bits
     - 0 errors in 127 bits
     - yes
   * - BSIM4 bypass
     - 428 to 348
     - ring +29,200 ppm
     - no
   * - largest step 20 ps to 50 ps
     - 388 to 421
     - ring -2,430 ppm, more rejected points
     - no
   * - abstol 1e-10
     - 388 to 396
     - none
     - no

The whole tt lane went from 2100 to 487 CPU s (12.2 to 3.1 CPU s a simulated bit) on the same
machine, with the same errors, eye, energy and ring frequency. The node tolerance and KLU help
only with the fitted channel. With the old RLGC ladder they made the lane slower.

About one CPU second a bit is out of reach with this deck. One tt run of the lane bench took
11,170 time points for 158 bits, 71 a bit and about 14 ps apart, which is what the ring's 200 ps
phase edges need. A 50 ps largest step cost more in rejected points and moved the ring by
2,430 ppm. Each point cost about 45 ms (521 CPU s in that run) over 1,210 BSIM4 devices, so one
second a bit asks for a third of the device evaluations. The samplers' trim path is 440 of the
devices and about 28 % of the time, and no smaller trim kept a step of 4 mV or less. BSIM4
bypass, the one setting that cut evaluations, moved the ring by 29,200 ppm. The row stays open
as lane_cpu.

Commands
--------

Every make target that runs Python installs the packages of ``requirements.txt`` first.

.. list-table::
   :header-rows: 1
   :widths: 38 62

   * - Command
     - What it does
   * - ``make check``
     - installs the Python packages, builds everything from source, runs the unit tests,
       ``signoff run signoff/rx.toml`` and ``signoff run signoff/ring.toml``. ``.ci/run`` calls it
   * - ``make lane``
     - installs the Python packages, netlists the leaves and runs the lane bench at tt through
       ``signoff sim signoff/rx.toml lane --corner tt``
   * - ``make lanes``
     - the lanes bench at ss and then ff through ``signoff sim``, which CI does not run
   * - ``make powerdown``
     - the powerdown bench at tt, ss and ff through ``signoff sim``, then lane b's share of the
       running current at tt, which CI does not run
   * - ``make wake``
     - one lane's front end waking from power-down at tt and ss, its CTLE input common mode at the
       end of the bias wait, written to ``build/wake/CORNER.txt``
   * - ``make netlist``
     - netlists every xschem leaf into ``build/netlist/``
   * - ``make layout``
     - draws the ring in Magic into ``build/layout/ring.gds``
   * - ``make extract``
     - extracts the drawn ring into ``build/extracted/ring.spice`` (``signoff extract``), which
       the benches then use outside signoff
   * - ``make rtl``
     - lints the RTL in Verilator and compiles both tops in Icarus
   * - ``make test``
     - the unit tests alone (``pytest tests``)
   * - ``make plots``
     - channel loss, lane eye, ring codes, training and ring layout plots
   * - ``make estimate``
     - the unsized timing estimate of dsw and packer
   * - ``make tolerance``
     - the model's inputs at tt, ss and ff, then its frequency-offset, jitter and
       sampling-margin sweeps, and the tolerance and corner-eye plots (long, not in CI)
   * - ``make ramps``
     - the loop along the supply and temperature ramps at tt, ss and ff (model, not in CI)
   * - ``make flow``
     - the flow bench outside signoff. The logic goes through the stock OpenROAD flow, is timed
       at the slow and fast corners and at the ring's top code, and its power is read at tt
       (``python3 -m rx.bench.flow``)
   * - ``make undone``
     - each logic fix undone in a copy by its patch in ``tests/undone``, where the tests that its
       Fails lines name must fail (``python3 -m rx.bench.undone``, not in CI)
   * - ``make codestep``
     - the transistor lane at tt through a fine step 255 to 256 and a band move at a fine rail in
       mid-block, two lane runs (``python3 -m rx.bench.codestep``, long, not in CI)
   * - ``make supplystep``
     - the model at tt with the ring stepped by a 50 mV supply step at each sensitivity in
       ``SUPPLY_SENSITIVITY``, data at +-2000 ppm (not in CI)
   * - ``python3 -m rx.bench.supply --band B --fine F --corner NAME``
     - the ring's supply sensitivity at one code
   * - ``python3 -m rx.bench.model --ramps --corner NAME``
     - the model bench at one corner with its ramps
   * - ``python3 -m rx.plot eyes doc/eye_corners.png``
     - the model's eye at each corner from the inputs that ``make tolerance`` measured
   * - ``python3 -m rx.bench.logic [module]``
     - the logic bench, or one of its cocotb modules
   * - ``python3 -m rx.bench.reset``
     - the reset test of rx_digital in Icarus
   * - ``python3 -m rx.bench.ring --short --corner NAME``
     - the ring's range and spacing at one corner, crossed corners included
   * - ``signoff sim signoff/ring.toml spacing --corner NAME``
     - the drawn ring's phase spacing at 500 MHz at one corner
   * - ``python3 -m rx.model.channel --write bench/channel.spice``
     - regenerates the channel deck
