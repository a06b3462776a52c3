rx: 1 Gb/s blind oversampling receiver
======================================

rx is receiver IP for a 1 Gb/s NRZ link between chips on one board. It takes a lossy
differential trace at its pads and delivers 16-bit words with a valid flag at 125 MHz. It is
built in SKY130 for a 1.8 V supply.

The receiver never locks a clock to the data. A free-running ring at 500 MHz gives ten phases
200 ps apart, ten StrongARM samplers take five samples in every UI, and the logic picks one
sample a bit by the dynamic sampling window method ("The Design and Simulation of Single-bit-data
Blind Oversampling Data-recovery Circuit for USB2.0 Interface", section 3 and table 1). A window
of five samples yields zero, one or two bits, so the lane needs no data lock time and no add/drop
FIFO. A frequency loop holds the ring at 500 MHz against a 125 MHz reference, and bring-up
trains the loop and the samplers' offset trims without help from outside.

The IP is two parts. rx_lane2 is the analog IP in transistors: one ring with its DAC and bias,
and two lanes, each with its termination, a two-stage CTLE, ten samplers with 6-bit offset trims,
twenty clock buffers and a two-step retimer. rx_digital is the synthesisable logic: for each lane
a deserialiser, window rule, packer, offset calibration and PRBS checker, and for both one
frequency loop, bring-up with power-down and an APB-lite register block. rx_lane is lane a
alone. Since no lane recovers a clock, one ring, its DAC and its loop clock both lanes, and the
second lane costs only its front end, samplers, retimer and data path. Power-down stops every
static current of the analog IP, and a warm wake-up keeps the codes and trims.

Features
--------

- 1 Gb/s NRZ over a board trace with 14 dB of loss at 500 MHz, equalised by a CTLE in the lane
- no clock recovery loop, so no lock time to the data
- ring frequency and sampler offsets trained on chip from a 125 MHz reference
- PRBS7 and PRBS31 checker, window error and PRBS error counters
- APB-lite registers with overrides of every code
- two lanes on one ring, power-down and lane b's power-down, with a warm wake-up

Sources of the figures
----------------------

Every figure below names its source and the run that made it.

- *Extracted* figures come from the ring's extracted layout (capacitance only). The lane
  simulates the extracted ring, and its other blocks are schematic netlists with junction areas
  and estimated wire loads.
- *Schematic* figures come from schematic netlists with junction areas and estimated wire loads.
- *Model* figures come from the link model, which reads the front end's step response, the
  sampler and the ring as simulated at the same corner. They are estimates. The model assumes
  0.03 UI rms Gaussian jitter on the data edges and channel ISI, with no noise and no sampler
  mismatch. A run of 10^6 bits proves no low error rate.
- *Routed* figures come from the logic's routed database and its extracted SPEF in OpenSTA, at
  the kit's standard-cell corners.
- *RTL* figures come from the logic's RTL in Icarus around the model or a stand-in ring curve.

The specification's figures come from the release run of commit e9c9313, the design with
ring_dac drawn by hand. It is ``signoff run signoff/rx.toml --release``, run once outside CI on a
checkout of that commit, in 3125 s of wall time. It ran every bench at each of its corners and
the three planted faults, and caught all three. The release bars leave no row open, so the run
ended in SIGNOFF FAIL, with 27 of its 29 rows met and the two rows of ``signoff/pending``
(logic_energy and powerdown_current) missed. It does not include the drawn ring's own
configuration, ``signoff run signoff/ring.toml``, whose figures below are older and name their
run, as do the figures of runs outside CI. The tolerance curves come from one run of ``make
tolerance``'s steps on commit e9c9313, outside CI (section Curves).

The rows of the clock, the reference input, the model and the logic come from the clean-clone CI
run of commit 578e544 on two cores, in which every transistor bench fed iref from the user's
pfet mirror on the IP's own supply and the bias opened its reference path in M1's source. That
run ended in SIGNOFF OPEN with only logic_energy and supply_sensitivity failing, both in
``signoff/pending``. The lane's rows below are from the release run. That CI run gave the
lane 0 errors at every corner, eyes of 0.912, 0.841 and 0.957 UI and 10.12, 8.79 and 11.88
pJ/bit at tt, ss and ff.

Operating conditions
--------------------

=============================== ======================================================
Condition                       Value
=============================== ======================================================
supply (vdd)                    1.8 V +-5 % (1.71 to 1.89 V)
temperature                     -40 to 125 °C
data rate                       1 Gb/s NRZ, frequency offset as in the tolerance curves
reference clock (ref_clk)       125 MHz
reference current (iref)        20 uA into a pin at up to 0.83 V
launch amplitude                0.8 Vppd from 50 ohm into the 50 ohm channel
channel                         14 dB of loss at 500 MHz, 200 fF of pad and ESD capacitance at each end
input termination               2 x 50 ohm to an internal 1.25 V, ESD diodes on each pad
=============================== ======================================================

The benches run three corners.

====== ======= ====== ======= =====================
Corner Process Supply Temp.   Resistors, capacitors
====== ======= ====== ======= =====================
tt     tt      1.80 V 27 °C   typical
ss     ss      1.71 V 125 °C  high
ff     ff      1.89 V -40 °C  low
====== ======= ====== ======= =====================

The channel stands for a 3.2 m, 50 ohm board trace with skin effect and a causal dielectric
(loss tangent 0.02). It is the project's own model, and no compliance with a standard is claimed.

Ports of rx_lane2 and rx_lane
-----------------------------

rx_lane2 is the two-lane analog IP, one rx_clock and two rx_datapath. rx_lane is lane a of it
alone, with lane b's clock buffers held off on the ring so that the ring keeps its load.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Port
     - Direction
     - Function
   * - padp, padn, padp_b, padn_b
     - in
     - differential inputs of lanes a and b, each terminated 2 x 50 ohm to its own internal
       1.25 V (rx_lane has padp and padn)
   * - iref
     - in
     - 20 uA reference current from outside the IP, sunk by the bias's diode. With the bias on
       the pin sits at 0.72 to 0.83 V over every crossing of supply and temperature at tt, ss
       and ff, highest with slow transistors at -40 °C, so the source must hold 20 uA up to
       0.83 V. A pfet mirror (W=32 L=2) on the IP's own supply delivers 19.90 to 20.02 uA there
       (reference bench, schematic). The bias opens the path while bias_en is low, so the source
       runs out of headroom and stops
   * - band[3:0], fine[8:0]
     - in
     - ring frequency codes, shared by both lanes
   * - trim[59:0], trim_b[59:0]
     - in
     - sampler offset trims of lanes a and b, six bits a sampler (sampler k in
       trim[6k+5:6k]), code 32 at mid-range
   * - cal_en
     - in
     - opens both lanes' first CTLE stage tails, so that the samplers see zero differential
   * - bias_en
     - in
     - turns on the bias and the reference path, raised before the bias wait of bring-up.
       Low parks the ring's starving gates at their rails and releases its clamp
   * - en
     - in
     - releases the ring's start-up clamp once the bias has settled
   * - lane_on, lane_on_b
     - in
     - run lanes a and b. Low stops the lane's termination divider, CTLE tails and clock buffer
       outputs, while the buffers' first stages stay on the ring
   * - d[9:0], d_b[9:0]
     - out
     - retimed samples of lanes a and b, sample 0 earliest, changing on the falling edge of
       clk_r
   * - clk_r
     - out
     - lane a's buffered ring phase 0 at 500 MHz. Lane b's matching buffer drives a dummy of
       the same load
   * - vdd, vss
     - supply
     - 1.8 V +-5 %, with 400 pF of MIM decoupling inside rx_lane2

bias_en is a port that the plan did not have. The plan's single enable released the ring before
its starving DAC had settled ("Design failures", section Lane).

Ports of rx_digital
-------------------

.. list-table::
   :header-rows: 1
   :widths: 32 10 12 46

   * - Port
     - Direction
     - Clock
     - Function
   * - ref_clk
     - in
     -
     - 125 MHz reference
   * - reset
     - in
     - async
     - active high, released through a synchroniser in each clock domain
   * - psel, penable, pwrite, paddr[7:0], pwdata[31:0]
     - in
     - ref_clk
     - APB-lite
   * - prdata[31:0], pready, pslverr
     - out
     - ref_clk
     - prdata is 0 unless psel, pready is low only while a read of an error count waits for
       the counts, pslverr flags an unmapped address
   * - clk_r, d[9:0]
     - in
     - clk_r
     - ring phase 0 and retimed samples from the lane, d[k] from sampler k
   * - band[3:0], fine[8:0]
     - out
     - ref_clk
     - ring codes, from the loop or the override
   * - d_b[9:0]
     - in
     - clk_r
     - lane b's retimed samples, moved by lane b's own buffer of ring phase 0, timed with
       20 ps more skew each way than d
   * - trim[59:0], trim_b[59:0]
     - out
     - clk_word
     - sampler offset trims of lanes a and b, kept through pd and pd_b, and mid-code 32 while
       en is low after a reset, a stop or a restart unless overridden
   * - cal_en, bias_en, en
     - out
     - ref_clk
     - bring-up controls to the lanes
   * - lane_on, lane_on_b
     - out
     - ref_clk
     - each lane's front end and clock buffers. lane_on is bias_en, lane_on_b is bias_en a
       cycle later and low from 32 ns after pd_b rises
   * - clk_word, word[15:0], valid
     - out
     - clk_word
     - clk_r / 4 at 125 MHz, and the recovered bits with the first in word[0]. valid only while
       bring-up is in run with the loop locked, or in run under a code override, and never
       within 1.128 us of cal_en's fall. On a stop or restart valid falls 32 ns before en, and
       clk_word parks low while en is low. Its level before the ring's first edge is undefined
   * - word_b[15:0], valid_b
     - out
     - clk_word
     - lane b's bits and valid, as word and valid. valid_b is low from pd_b's rise until lane
       b's path is out of reset again

Registers
---------

The registers sit on ref_clk. Reserved bits read as 0. The write registers clock through a
gate whose enable is a ref_clk register behind the reset synchroniser, which releases at the
second ref_clk edge after reset falls. A write must start after that release, or it is lost. The
logic bench and the reset test write 50 ns after reset falls.

.. list-table::
   :header-rows: 1
   :widths: 8 24 8 60

   * - Address
     - Name
     - Access
     - Fields
   * - 0x00
     - CONTROL
     - read, write
     - [0] enable, [1] restart (write 1, reads 0), [2] pd, [3] pd_b, [4] prbs_enable,
       [5] prbs_select (0 PRBS7, 1 PRBS31), [6] prbs_enable_b, [7] prbs_select_b, [8] band
       override, [9] fine override, [10] trim override, [11] lane b's trim override. Reset 0
   * - 0x04
     - STATUS
     - read
     - [2:0] state (0 idle, 1 bias, 2 fll, 3 cal, 4 run, 5 error, 6 power-down, 7 wake-up
       check), [4] locked, [5] lost_lock (sticky until bring-up starts from idle), [9:8] cause
       (0 none, 1 fll time-out, 2 cal time-out, 3 cal failed), [25:16] lane a's cal_fail, one
       bit a sampler
   * - 0x08
     - CODES
     - read
     - [3:0] band, [16:8] fine, as driven to the lanes
   * - 0x0C
     - OVERRIDE_CODES
     - read, write
     - same layout as CODES. Reset band 8, fine 256
   * - 0x10, 0x14
     - TRIM_LOW, TRIM_HIGH
     - read
     - trims of lane a's samplers 0 to 4 and 5 to 9, six bits each from bit 0
   * - 0x18, 0x1C
     - OVERRIDE_TRIM_LOW, OVERRIDE_TRIM_HIGH
     - read, write
     - same layout. Reset 32 on every sampler
   * - 0x20
     - WINDOW_ERRORS
     - read
     - [15:0] windows that lane a's data path flagged, counted no earlier than the read's
       setup phase. pready holds the access phase for about 7 ref_clk cycles while the counts
       cross, and for 2 while the data paths are held in reset, when the count reads 0
   * - 0x24
     - PRBS_ERRORS
     - read
     - [15:0] lane a's PRBS error count, saturating, read as WINDOW_ERRORS is
   * - 0x28
     - FLL_COUNT
     - read
     - [15:0] last count of the loop, [18:16] loop state (0 idle, 1 band, 2 band check,
       3 fine, 4 track, 5 code check)
   * - 0x2C, 0x30
     - TRIM_B_LOW, TRIM_B_HIGH
     - read
     - lane b's trims, laid out as TRIM_LOW and TRIM_HIGH
   * - 0x34, 0x38
     - OVERRIDE_TRIM_B_LOW, OVERRIDE_TRIM_B_HIGH
     - read, write
     - same layout. Reset 32 on every sampler
   * - 0x3C
     - WINDOW_ERRORS_B
     - read
     - [15:0] lane b's flagged windows, read as WINDOW_ERRORS is, 0 while lane b is held in
       reset
   * - 0x40
     - PRBS_ERRORS_B
     - read
     - [15:0] lane b's PRBS error count, read as WINDOW_ERRORS is
   * - 0x44
     - CAL_FAIL_B
     - read
     - [9:0] lane b's cal_fail, one bit a sampler

Any other address answers with pslverr. All four error counts cross in one 64-bit fetch,
started by a read of any of them.

Operation
---------

After reset, software sets CONTROL.enable. Bring-up raises bias_en, waits 10 us, releases the
ring with en and starts the loop. The loop counts clk_word against ref_clk. It searches the band
nearest 500 MHz with fine at mid-code 256 (1024 reference cycles a count), then fine by binary
search (2048 cycles for the upper five bits, 4096 for the lower four), and then tracks by single
fine steps when a count of 4096 cycles is off by 2 or more. At a fine rail it moves one band.
Calibration then raises cal_en and searches each sampler's trim on the majority of 16 decisions.
Bring-up then drops cal_en and enters run, and valid rises about 1.15 us later.

================================ =========== ==========
Step                             Windows     Time (us)
================================ =========== ==========
bias wait                                    10
band search                      4 x 1024    32.8
fine search                      5 x 2048,   213.0
                                 4 x 4096
first tracking window (lock)     1 x 4096    32.8
total to lock                                288.6
================================ =========== ==========

These times are from the RTL in the logic bench on a stand-in ring curve. A loop time-out
(600 us), a calibration time-out (50 us) or any sampler whose trim search ends at a rail stops
bring-up in its error state, and STATUS gives the cause and the cal_fail flags.

The data path's latency from d to word is about 7.5 clk_word cycles (60 ns), counted from its
stages. Up to 16 bits arrive in a clk_word cycle, and valid marks the cycles that complete a word.
The deserialiser takes two sample words into 20 bits on clk_r, two of those into 40 bits on
clk_r / 2, and hands them to clk_word. Its loads and both divided clocks come from one count,
and the data path is held in reset while en is low, with the count parked so that clk_word
stands low. The window rule works out every slot's decision for every start phase of a group at
once and passes the carry from pair to pair of slots in one clock cycle, with one register of
18 bits that composes the carry into the third pair a cycle ahead.

valid marks only words that the receiving logic may take. It is raised while bring-up is in run
with the loop locked, or in run under a code override, whose codes the lane then runs on. Bring-up
gives that state as a ref_clk level, which reaches clk_word through two flip-flops and gates the
data path's valid. The PRBS checker counts on the gated valid.

After a calibration valid also waits 141 ref_clk cycles (1.128 us) from cal_en's fall, so that
every sample in a word flagged valid was taken after the CTLE's first stage had started again.
The wait is the 1 us that bring-up gives the CTLE to settle into calibration, plus 128 ns for
the data path's 60 ns. The CTLE's output came within 2 mV of its data response 42, 67 and 96 ns
after cal_en fell at ff, tt and ss, so the wait holds about ten times the slowest restart. These
come from a transient of the front end with PRBS7 through the channel, compared with the same
deck with cal_en held low (schematic, the samplers as capacitors at ss and ff, run once outside
CI). In the logic bench valid rose 1,159 ns after cal_en fell at bring-up and 1,150 ns after it
at the recalibration that followed a lost lock, and every valid word held PRBS7 (RTL,
first_valid_words_after_calibration). Lock, run and the warm wake-up, which has no
calibration, keep their times.

In run the loop keeps tracking. Three events send it back to its search.

- Lost lock. Four tracking windows running whose count is 49 or more off (about 12,000 ppm,
  the window rule's tolerance of about 15,000 ppm less a margin) clear locked and set
  STATUS.lost_lock, and the loop searches again at once. Bring-up returns to its loop state with
  the 600 us time-out, calibrates again and enters run. valid falls at the second clk_word edge
  after bring-up leaves run, so no word of the search or the recalibration is flagged valid. The
  words of the four tracking windows before the loss is declared still are. On the stand-in ring
  3 % slow, the loop searches again 151 us after the change (RTL,
  model_matches_rtl_through_lost_lock) and run resumes 282 us after the loss (RTL, logic bench,
  lost_lock_on_slow_ring). A supply step from 1.71 to 1.80 V at ss loses lock too. The ring
  moves 165.5 ppm/mV at ss with the user's reference on the supply (ring bench, extracted ring,
  clean-clone CI run of commit 578e544), so the step moves it about 14,900 ppm, 61 counts of the 4096-cycle
  window. The loop clears locked after four windows, and bring-up searches and calibrates again
  with valid low. The threshold of 49 counts holds for supply steps of up to about 70 mV at ss.
  The logic bench shows lock held through a step of the ring by 9,324 ppm, 38 counts (RTL
  against the loop's model, model_matches_rtl_through_supply_step).
- A code override. While band or fine override is set the loop holds its codes, decides
  nothing and reads locked 0, and bring-up runs the lane on the override's codes. On release
  the loop searches again from band 8, and bring-up goes through its loop state and
  calibration. Words stay valid under the override, and from its release none is valid until
  run again. Lock returned 279 us after a release in the logic bench (override_holds_loop).
- CONTROL.enable low or CONTROL.restart. With the ring running, valid falls at once and en four
  ref_clk cycles (32 ns) later, so valid is low in clk_word before en's fall resets the data
  path. Every clk_r and clk_word register is then held in reset until the ring runs again, and
  clk_word parks low. The IP's reset input still clears everything at once.

A change of prbs_select restarts the PRBS checker and clears its count.

Operating modes
---------------

The IP has one ring and two lanes. CONTROL.pd and CONTROL.pd_b choose among three modes.

.. list-table::
   :header-rows: 1
   :widths: 22 26 14 14 14

   * - Mode
     - CONTROL and analog controls
     - tt
     - ss
     - ff
   * - run, both lanes
     - pd and pd_b low, all controls high
     - 9.57 mA
     -
     -
   * - lane b off
     - pd_b high, lane_on_b low
     - 5.70 mA
     -
     -
   * - power-down
     - pd high, bias_en, en, cal_en, lane_on and lane_on_b low
     - 2.08 uA
     - 3.54 uA
     - 2.50 uA

Run and lane b off are the analog IP's currents from the powerdown bench on transistors
(schematic leaves and the extracted ring) in the release run of commit e9c9313, supply and code
inputs together, read at tt only, at band 9 fine 16 (496.0 MHz with the power-down pull-downs),
each averaged over six clk_r periods. Lane b's share is 3.87 mA, 40.5 % of both lanes, or 6.97
pJ/bit at 1 Gb/s. That transient now runs in ``make powerdown`` and not in CI.

Power-down is the whole IP's draw from vdd with the reference pin's current, from the powerdown
bench on the schematic leaves and the extracted ring in the clean-clone CI run of commit 0c01497
on two cores, and meets the specification's 10 uA at every corner. The table by block below comes
from ``signoff sim signoff/rx.toml powerdown --corner CORNER`` at each corner outside CI, on the
same circuit with the probes then in the parents themselves, and its whole IP agrees with CI's
within 0.01 uA. The
bench starts the IP at its operating point in pd with the codes and trims held and each latch held
in one of its states, frees the latches for 20 ns and averages every current over the last 10 ns.
It reads each block on a zero-volt probe in its own copy of rx_clock and rx_datapath, and fails
unless the probes and the reference add up to the supply, every latch is still resolved and the
current has stopped moving. The run costs 42, 96 and 148 CPU-s at tt, ss and ff. "Benches",
section Power-down bench, gives the method.

.. list-table:: Current in power-down by block (uA), each lane's blocks a lane
   :header-rows: 1
   :widths: 28 18 18 18

   * - Block
     - tt
     - ss
     - ff
   * - bias
     - 0.0004
     - 0.0077
     - 0.0001
   * - ring_dac
     - 0.0005
     - 0.0060
     - 0.0005
   * - ring with its park and floor
     - 0.0010
     - 0.0183
     - 0.0003
   * - rx_term, a lane
     - 0.993
     - 0.830
     - 1.229
   * - CTLE, a lane
     - 0.0008
     - 0.0181
     - 0.0008
   * - twenty clock buffers, a lane
     - 0.0123
     - 0.205
     - 0.0126
   * - ten samplers, a lane
     - 0.0307
     - 0.558
     - 0.0059
   * - retimer, a lane
     - 0.0087
     - 0.150
     - 0.0019
   * - reference pin
     - 0.00000
     - 0.00007
     - 0.00000
   * - whole IP
     - 2.09
     - 3.55
     - 2.50

Lanes a and b read alike to the digits shown. rx_term's share is its keeper, which holds vcm in pd.
At ss the samplers, clock buffers and retimers leak at 125 °C. The 117.0, 73.2 and 339.7 uA of the
release run of commit e9c9313 were read at the end of a 3 us transient into pd, while the
termination's divider was still charging the transmitter's 100 nF couplings from vdd, about 121
uA at tt and 145 uA at ff, and the rest at ff came from nodes still settling. No block holds more
than 1.23 uA at ff once the state is settled.

In power-down the CTLE tails open, the termination's divider opens at both ends, the clock
buffers hold their outputs low, and the bias opens the reference's path, so the user's 20 uA
reference runs out of headroom and stops. ring_dac's outputs are parked at their off rails, the
ring's start-up clamp is released and every ring phase is pulled low, so that the stopped ring
neither fights its clamp nor leaves the clock buffers' inputs between the rails. With the divider
open, vcm rests on the couplings at its run value, held there by the termination's keeper, two
res_xhigh_po resistors of the divider's ratio that draw 1.0 uA a lane at tt. The operating point
in pd puts vcm 0.8, 3.2 and 1.6 mV above its run value at tt, ss and ff. Without the keeper a
floating vcm drifts with the pads' diode leakage, 1.55 nA in each pw2nd diode at ss in the kit's
model, about 15 mV a second into a lane's 200 nF, so a long pd would leave it anywhere.

Power-down follows the stop sequence. valid and valid_b fall at once, and en, bias_en, cal_en,
lane_on and lane_on_b fall 32 ns later. Bring-up then waits in its power-down state (STATUS
state 6). After a calibration that passed it keeps band, fine and both lanes' trims, and the wake-up
is warm.

1. pd falls. Bring-up raises bias_en, lane_on and lane_on_b.
2. It waits the bias wait of 10 us and releases the ring with en.
3. The fll waits 32 cycles and counts one tracking window of 4096 ref_clk cycles on the kept
   codes (STATUS state 7, wake-up check).
4. A count inside the lost-lock threshold of 49 locks at once, and bring-up enters run with no
   calibration. Any other count starts the band search, and bring-up enters run at lock, again
   with no calibration.

On the stand-in tt ring of the logic bench the warm wake-up took 43.1 us from pd's fall to run,
against the 60 us budget and a cold acquisition of 289.0 us from enable to lock. With the ring
moved 3 % while down, run returned 322 us after pd fell, through the band search and with no
calibration (RTL, logic bench, module test_power_down). A pd before the first run, during a
calibration or after a failed one wakes as a start, with calibration. A reset during pd is a
cold start.

When the bias wait ends, the CTLE's input common mode is within 0.74 mV of its run value at tt and
3.07 mV at ss (limit 20 mV), from a transient of one lane's front end (quiet transmitter with its
100 nF couplings, rx_term, bias and CTLE) that starts at its operating point in pd and raises
bias_en and lane_on together (``make wake``, schematic, outside CI, about 1 and 22 CPU-s). The
operating point is the state any length of pd leaves, since the keeper holds vcm there, and a
short pd starts from the run value itself.

pd_b takes lane b's words invalid at once, and its data path into reset with lane_on_b low
32 ns later. Lane a runs on. In the logic bench lane a gave 1,250 valid words under pd_b with
no PRBS error, and lane b's words were valid again 10.1 us after pd_b fell. pd_b is held while
bring-up calibrates, and a calibration includes lane b only if lane b runs at its start.

What idles in run is clocked through integrated clock gates (the library's
sky130_fd_sc_hd__dlclkp_1). Each gate's enable is a register of the domain it gates, on the
free-running clock, set one edge ahead of the edges that need the gated clock.

.. list-table::
   :header-rows: 1
   :widths: 28 12 44 16

   * - Gate
     - Clock
     - On while
     - Flip-flops behind it
   * - u_offset_cal.u_gate
     - clk_word
     - from cal_en until calibration's done has been taken
     - 131
   * - u_cal_status.u_source_gate, u_target_gate
     - clk_word, ref_clk
     - calibration, then one last sample of the status and its acknowledge
     - 75, 74
   * - u_error_counts.u_source_gate, u_target_gate
     - clk_word, ref_clk
     - from a read of any error count until the counts have arrived
     - 33, 32 in the one-lane logic
   * - u_prbs_check.u_gate
     - clk_word
     - while enabled, and the edges that clear the count and follow select
     - 71
   * - u_regs.u_gate
     - ref_clk
     - from a write's setup phase to the edge after its access phase
     - 80
   * - u_fll.u_search_gate
     - ref_clk
     - outside tracking, and for the decision that declares lock lost
     - 57
   * - u_fll.u_rail_gate
     - ref_clk
     - in tracking with fine at a rail
     - 9
   * - u_fll.u_window_gate
     - ref_clk
     - in tracking from six cycles before a window's end to the cycle after the decision,
       and always outside tracking
     - 100
   * - u_offset_cal_b.u_gate, u_cal_status_b gates, u_prbs_check_b.u_gate
     - as lane a's
     - as lane a's
     - not counted in synthesis

"The logic", section Clock gates and crossings, gives where the counts come from and what each
gate holds.

The first word after the checker is enabled goes unchecked, since its gate opens on the edge
after the synchronised enable. While the word domain is held in reset, TRIM_LOW and TRIM_HIGH
read mid-code 32, as the trim port does.

Specification
-------------

Every row of the specification is below with its figure at each corner. Rows bound at one corner
show the other corners' figures where the bench prints them. All figures are from the
release run named above unless the row says otherwise.

Lane on transistors (lane bench, extracted ring, other blocks schematic)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The transmitter sends a preamble of 13 bits, the 127-bit PRBS7 and 18 tail bits at +1000 ppm,
158 bits simulated at each corner. The band, fine and trim codes come from the fll and
offset_cal RTL trained on the model at the same corner. signoff marks these rows "met on the
schematic" because the blocks other than the ring have no layout.

.. list-table::
   :header-rows: 1
   :widths: 22 34 10 10 10 14

   * - Row
     - Figure
     - tt
     - ss
     - ff
     - Limit
   * - prbs_typical
     - PRBS7 errors at +1000 ppm
     - 0
     -
     -
     - 0 at tt
   * - prbs_corners
     - PRBS7 errors at +1000 ppm
     - 0
     - 0
     - 0
     - 0
   * - prbs_bits
     - bits compared with those sent
     - 127
     - 127
     - 127
     - at least 127
   * - eye_width_slow
     - eye width at the sampler inputs (UI)
     - 0.913
     - 0.842
     - 0.954
     - at least 0.55 at ss
   * - energy
     - energy (pJ/bit)
     - 10.09
     - 8.76
     - 11.84
     - at most 32 at tt
   * - energy_stretch
     - energy (pJ/bit), stretch row
     - 10.09
     -
     -
     - at most 18 at tt
   * - eye_agreement
     - model eye width against the lane's (%)
     - 0.54
     - 0.95
     - 0.49
     - at most 20

The energy covers the CTLE, samplers and trim, ring and DAC, clock buffers, retimer and bias,
from the lane's supply and the 20 uA reference over the PRBS7 block. It includes lane b's twenty
clock buffers, which rx_lane keeps on the ring with their outputs held off. The model's eye
widths for the same stimulus are 0.918, 0.850 and 0.959 UI. The figures are from the release
run.

The lane bench also gave these figures in the same run.

============================================= ============= ============= =============
Figure                                        tt            ss            ff
============================================= ============= ============= =============
flagged windows                               2             0             0
band and fine codes from the logic            8, 256        9, 299        7, 206
sampler trim codes from the logic             31 on all ten 31 on all ten 31 on all ten
ring frequency in the lane (MHz)              499.843       499.944       499.553
ring error against 500 MHz (ppm)              313           111           895
effective offset of the data (ppm)            +1313         +1111         +1897
============================================= ============= ============= =============

The lane at every corner runs the extracted ring. Its codes come from the logic trained on the
model, whose ring table the model bench measured on the same extraction. signoff's notes list
the leaves simulated from their netlists, and the ring is not among them.

The ring runs 110 to 900 ppm slower in the lane than the model's table puts it. After the ring
starts, the 16 pF on vbn lets it settle with a time constant near 35 ns. At a fixed code its
frequency falls 1,160 ppm at tt and 1,800 ppm at ff from 8-16 ns to 100-120 ns after its enable
(one run outside CI). The ring bench reads its curve from 8 to 24 ns, so the table is that much
fast, while the lane's 158 ns see mostly the settled ring. This is open as ring_start_settling.

Two lanes (lanes bench, extracted ring, other blocks schematic)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both lanes of rx_lane2 run on one extracted ring, each through its own channel, lane a at
+1000 ppm and lane b at -1000 ppm. They share one board supply through the package and grid
("Benches", section Lanes bench). 127 bits a lane prove no low error rate.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt (release run)
     - ss (make lanes)
     - Limit
   * - errors, both lanes
     - 0
     - 0
     - 0 at tt
   * - bits compared, fewer of the two lanes
     - 127
     - 127
     - at least 127 at tt
   * - flagged windows, lanes a and b
     - 0, 0
     - 2, 1
     -
   * - band and fine codes from the logic
     - 8, 256
     - 9, 299
     -
   * - trims from the logic, both lanes
     - 31 on all twenty
     - 31 on all twenty
     -
   * - eye width at the sampler inputs, lanes a and b (UI)
     - 0.914, 0.916
     - 0.839, 0.841
     -
   * - effective offset of the data, lanes a and b (ppm)
     - +1386, -615
     - +1705, -297
     -
   * - ring frequency (MHz)
     - 499.807
     - 499.650
     -
   * - energy over both lanes' bits (pJ/bit)
     - 8.81
     - 7.56
     -
   * - supply ripple at the IP, peak to peak (mV)
     - 2.51
     - 1.77
     -
   * - mean supply drop at the IP (mV)
     - 4.89
     - 4.41
     -

The tt column is from the release run. The ss column is from
``signoff sim signoff/rx.toml lanes --corner ss`` on commit bcfa54c, before ring_dac was drawn by
hand, run once outside CI. The ff
run stopped at the bench's time-out without a figure ("Benches", section Costs and time-outs).
With iref from the user's mirror, ``make lanes`` on commit 65bb680 gave no figure at either
corner (``lanes_corners`` in ``signoff/pending``). The clean-clone CI run of that commit gave 0
errors at tt with eyes of 0.911 and 0.915 UI and 8.83 pJ/bit.

Clock (ring bench, extracted ring, and the drawn ring's spacing bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 34 10 10 10 14

   * - Row
     - Figure
     - tt
     - ss
     - ff
     - Limit
   * - phase_spacing_min
     - smallest adjacent phase spacing at 500 MHz (ps)
     - 198.5
     - 198.5
     - 198.9
     - at least 175
   * - phase_spacing_max
     - largest adjacent phase spacing at 500 MHz (ps)
     - 203.5
     - 203.7
     - 202.9
     - at most 225
   * - tune_low
     - lowest frequency over all codes (MHz)
     - 328.7
     - 327.3
     - 337.3
     - at most 450
   * - tune_high
     - highest frequency over all codes (MHz)
     - 686.8
     - 622.1
     - 757.1
     - at least 550
   * - fine_step
     - largest fine step, worst of 8 DAC mismatch samples (ppm)
     - 280
     - 231
     - 329
     - at most 400
   * - tune_gap
     - largest gap from 450 to 550 MHz (ppm)
     - 207
     - 177
     - 229
     - at most 400
   * - code_step_excursion
     - largest excursion through a code change, averaged over 10 ns (ppm)
     - 2387
     - 1771
     - 3408
     - at most 5000
   * - phase_spacing (drawn ring)
     - largest deviation of an adjacent spacing from 200 ps (ps)
     - 3.71
     - 3.85
     - 2.97
     - at most 25

The ring bench simulates bias, ring_dac, the extracted ring and both lanes' forty clock buffers,
with 4 fF a phase for the wires from the ring's ports to the clock buffers and the power-down
pull-down on each phase, and the bias takes its 20 uA from the user's pfet mirror on the IP's
supply. These figures come from the clean-clone CI run of commit 578e544 on two cores. The mismatch samples are seeds 101 to 108 over the bands that reach 500 MHz, each a short
sweep filled by segment shape. The phase_spacing row is the drawn ring's own configuration
(``signoff run signoff/ring.toml``): the extraction alone, biased by a mirror of kit devices,
loaded by both lanes' clock buffers, four a phase, and set to 500 MHz. In the clean-clone CI run
of commit bcfa54c its layout had no DRC error in the KLayout deck or Magic's full rules, and
Netgen matched it to the schematic uniquely, 15 ports. It is 34.31 x 26.14 um (897.0 um2).

The code changes are fine 31 to 32, 223 to 224 and 255 to 256 at the band that holds 500 MHz, and
the band move from fine 511 of the band below to the code of equal current, every code bit
switching through a 100 ps edge at once. The ring runs with its DAC, bias and clock buffers for
30 ns after a change, and the DAC and bias alone carry it on to 500 ns, their control current
read as frequency through the ring's measured slope. The band move is the worst change at every
corner. In the clean-clone CI run of commit 30af238, before the second lane's load and the raised
full scale, the ring moved +18.7, +103.6 and -47.6 ppm/mV of supply at the 500 MHz code at tt, ss
and ff (two transients 10 mV apart). With an ideal 20 uA source in place of the mirror, the
release run of commit e9c9313 read +24.4, +159.3 and -55.7 ppm/mV, so the mirror's output
conductance adds about +17, +6 and +10 ppm/mV.

The ring bench also gave these figures in the clean-clone CI run of commit 578e544.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - Budget
   * - mean fine step near 500 MHz, no mismatch (ppm)
     - 203
     - 178
     - 221
     -
   * - fine codes where the DAC current falls, top band and samples
     - 0
     - 0
     - 0
     -
   * - largest band step (%)
     - 5.02
     - 4.57
     - 5.42
     -
   * - 500 MHz code (band, fine)
     - 7, 486
     - 10, 107
     - 7, 213
     -
   * - excursion through fine 31 to 32, 223 to 224, 255 to 256 (ppm)
     - 564, 727, 832
     - 770, 651, 1182
     - 639, 1105, 1168
     -
   * - excursion through the band move at a fine rail (ppm)
     - 2387
     - 1771
     - 3408
     -
   * - largest phase error after a change against the new code's clock (ps)
     - 50
     - 33
     - 76
     -
   * - supply sensitivity at the 500 MHz code (ppm/mV)
     - +41.1
     - +165.5
     - -45.6
     - 100
   * - ring and DAC current at 500 MHz (uA)
     - 979
     - 995
     - 988
     -
   * - clock buffer current, a buffer of forty (uA)
     - 29.0
     - 28.4
     - 29.8
     -

"The clock", section Code changes, gives why the band move is the largest change.

The drawn ring's spacing bench (``signoff run signoff/ring.toml``) gave these figures in the
clean-clone CI run of commit bcfa54c, which ended in SIGNOFF PASS with its layout fault caught at
55.1 to 93.0 ps. The CI run of commit 578e544 gave the same deviations to the printed digit.

============================================================== =========== =========== ===========
Figure                                                         tt          ss          ff
============================================================== =========== =========== ===========
largest deviation of an adjacent spacing from 200 ps (ps)      3.71        3.85        2.97
smallest and largest spacing (ps)                              198.65,     198.61,     198.72,
                                                               203.71      203.85      202.97
frequency (MHz)                                                499.65      499.89      499.99
mirror reference for 500 MHz, a quarter of a stage's current   77.4        82.8        71.2
(uA)
============================================================== =========== =========== ===========

Reference input (reference and reference_ring benches)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These rows are the project's own, in ``signoff/rx.toml``. The user's 20 uA comes from a pfet
mirror (W=32 L=2) on the IP's own supply, as in every transistor bench. The reference bench reads
the bias's operating point at every crossing of 1.71 and 1.89 V with -40 and 125 °C. The
reference_ring bench runs the ring bench's short sweep, curve and spacing transient at slow
transistors, 1.71 V and -40 °C, where the pin sits highest and the ring is slowest for its
current.

.. list-table::
   :header-rows: 1
   :widths: 24 46 16 14

   * - Row
     - Figure
     - Result
     - Limit
   * - reference_current
     - current into iref, least of the four crossings (uA)
     - 19.906, 19.898, 19.914 at tt, ss, ff
     - at least 19.8
   * - cold_slow_top_code
     - ring at band 15 fine 511 (MHz)
     - 606.9
     - at least 550
   * - cold_slow_tune_low
     - lowest frequency over all codes (MHz)
     - 295.8
     - at most 450
   * - cold_slow_spacing_min, cold_slow_spacing_max
     - smallest and largest adjacent spacing at the 500 MHz code, band 10 fine 426 (ps)
     - 196.6, 204.0
     - 175 to 225

The figures come from the clean-clone CI run of commit 578e544 on two cores, with the bias as a
schematic and the extracted ring. The pin sits at 0.72 to 0.83 V.

Sampler (sampler bench, schematic)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 34 30 14

   * - Row
     - Figure
     - tt, 24 fixed-seed mismatch samples
     - Limit
   * - offset_after_trim
     - residual offset after trim (mV)
     - 1.875 to 6.625 (worst seed 8)
     - at most 12

The sampler bench runs its mismatch samples at tt only. Without mismatch the trim covers -104
to +104 mV at tt, -88 to +90 mV at ss and -110 to +112 mV at ff, in mean steps of 3.26, 2.81
and 3.45 mV (schematic, run once outside CI).

Over the 24 samples the bench also gave these figures.

================================= ======== ========
Figure                            Least    Greatest
================================= ======== ========
hysteresis (mV)                   2.75     3.75
trim code found                   26       36
resolution time for 10 mV (ps)    210.6    213.1
================================= ======== ========

Model (model bench, estimates)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 34 10 10 10 14

   * - Row
     - Figure
     - tt
     - ss
     - ff
     - Limit
   * - acquisition
     - time from cold until the ring stays within 600 ppm (us)
     - 124.9
     - 157.7
     - 157.7
     - at most 500
   * - ber_plus
     - errors at +2000 ppm
     - 0
     - 0
     - 0
     - 0
   * - ber_minus
     - errors at -2000 ppm
     - 0
     - 0
     - 0
     - 0
   * - ber_bits
     - bits in each run
     - 1,000,060
     - 1,000,060
     - 1,000,060
     - at least 1,000,000

The model bench measures the front end's step response on the schematic and the ring on its
extraction at each corner, with iref from the user's mirror. These figures come from the
clean-clone CI run of commit 578e544. Its smallest sampling margin there is 0.164, 0.119 and
0.186 UI at tt, ss and ff. It flagged 14 and 5 windows at +2000 and -2000 ppm at tt, 958 and 597
at ss, and 2 and 0 at ff.

Logic
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 44 20 14

   * - Row
     - Figure
     - Value
     - Limit
   * - logic_bench
     - failed tests of the cocotb bench around the model (53 tests)
     - 0
     - 0
   * - reset_unknown
     - outputs unknown after reset in Icarus
     - 0
     - 0
   * - flow_setup
     - worst setup slack at the slow and fast corners, routed (ns)
     - +0.112 at ss_100C_1v60, +0.652 at ff_n40C_1v95 (flow bench)
     - at least 0
   * - flow_hold
     - worst hold slack at the slow and fast corners, routed (ns)
     - +0.156 at ss_100C_1v60, +0.076 at ff_n40C_1v95 (flow bench)
     - at least 0
   * - flow_derate
     - on-chip variation derate in the flow's timing (%)
     - 5 (flow bench)
     - at least 5
   * - flow_route
     - detailed-route violations
     - 0 (flow bench)
     - 0
   * - flow_top_code
     - worst slack at the ring's top code, setup and hold at the slow and fast corners, routed (ns)
     - +0.070 (flow bench)
     - at least 0

The flow bench also times the divider, its resets and the fll's word count with clk_r at the
ring's top code, 1.50 ns with the slow library and 1.30 ns with the fast one (650.9 and 759.3 MHz
on the extracted ring at ss and ff, the ss figure raised for the supply at 1.89 V). The worst
slack there is +0.070 ns at the slow corner and +0.117 ns at the fast one. The data path
is not built for that clock and is not timed there.

These rows are from the clean-clone CI run of commit 578e544, on the two-lane logic of 16,024
cells and 2,116 flip-flops, whose flow took 56.9 CPU minutes in 32.7 wall minutes on two
threads. The release run of commit e9c9313 had 15,985 cells and 2,108 flip-flops, before valid's
wait after calibration. On the one-lane logic reworked
for energy, in the clean-clone CI run of commit e5ad680, the worst setup slack was +0.245 ns at
ss_100C_1v60 and +0.573 ns at ff_n40C_1v95, the worst hold slack +0.115 ns, with a 5 % derate and no
detailed-route violation, in 9,653 cells. The top code gave +0.064 ns at the slow corner and +0.776
ns at the fast one. The flow took 68.7 CPU minutes in 15.5 wall minutes on 8 threads, against 96.9
in 53.8 on two threads for the old logic's 11,763 cells.

On the two-lane logic, in the clean-clone CI run of commit bcfa54c, every row here was met. The
release run gave every figure of the table below again, the worst hold slack as +0.1085 ns.

================================================================ ==============================
Figure                                                           Value
================================================================ ==============================
failed tests of the logic bench (52 cocotb tests)                0
outputs unknown after reset                                      0
worst setup slack, routed (ns)                                   +0.144 at ss_100C_1v60,
                                                                 +0.650 at ff_n40C_1v95
worst hold slack, routed, slow and fast corners (ns)             +0.109
derate in the flow's timing (%)                                  5
detailed-route violations                                        0
worst slack at the ring's top code (ns)                          +0.053
cells and flip-flops, both lanes                                 15,985 and 2,108
================================================================ ==============================

The top-code slack is bounded at 0 by flow_top_code. "The logic", section Through the flow,
gives the runs between these.

Energy
~~~~~~

The energy row of the specification is the lane's, and the row logic_energy, locked since the last
clean-clone CI run, bounds the logic at 10 pJ/bit at tt. The logic's power comes from the flow
bench: OpenSTA's report_power on the routed database with its SPEF and the tt library
(tt_025C_1v80), with the constraints' clocks. The switching is that of a PRBS run of rx_digital in
run. ``bench/logic/activity.py`` brings the logic up on the logic bench's tt ring curve and
records 4 us of PRBS7 at 1 Gb/s with the checker on into ``activity.vcd`` in the flow bench's
run folder (``flow/activity/``). The ports take their activity from the VCD, every register's
output that of its RTL bit, and OpenSTA carries it through the gates between. A gated clock
takes its activity from its gate's enable, so the registers behind a gate held off in the run
are charged no clock. The samples of the run arrive five to a bit with no jitter.

The logic's figure below comes from the flow bench in the clean-clone CI run of commit 578e544,
on the two-lane logic, with both lanes running PRBS7 in the activity run (34.91 mW). The analog
IP's figure is from the lanes bench at tt with iref from the user's mirror, over both lanes'
bits, in the clean-clone CI run of commit 65bb680, whose deck's operating point converges. At 2 Gb/s one mW is 0.5 pJ/bit.

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - Part
     - Source
     - tt (pJ/bit)
   * - analog IP, both lanes and the clock
     - lanes bench, transistors (extracted ring), over both lanes' bits
     - 8.83
   * - logic: rx_digital, both lanes
     - flow bench, routed netlist with activity from the PRBS run, over 2 Gb/s
     - 17.46
   * - receiver
     - sum
     - 26.3

The logic misses logic_energy's 10 pJ/bit. The one-lane logic drew 33.5 mW before its rework
(clean-clone CI run of commit 6a284b6) and 18.73 mW after it (run of commit e5ad680), both at
1 Gb/s.

The logic's power by clock domain and by block, in mW, in the release run of commit e9c9313
(34.52 mW in all, 17.26 pJ/bit). Each register goes to the
block that holds it and the clock that drives it, each clock buffer to its clock's tree, each clock
gate to the block whose registers it clocks, and every other cell to the register that it feeds
nearest.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Clock domain
     - mW
     - share (%)
   * - clk_word, 125 MHz
     - 22.97
     - 66.6
   * - clk_r, 500 MHz
     - 4.32
     - 12.5
   * - clk_half, 250 MHz
     - 3.87
     - 11.2
   * - ref_clk, 125 MHz
     - 3.28
     - 9.5
   * - cells that drive only ports
     - 0.08
     - 0.2
   * - all
     - 34.52
     - 100

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 12 42

   * - Block
     - mW
     - share (%)
     - flip-flops
     - by clock domain (mW)
   * - dsw, lane a
     - 7.44
     - 21.6
     - 142
     - clk_word 7.437
   * - dsw, lane b
     - 7.59
     - 22.0
     - 142
     - clk_word 7.591
   * - clock trees
     - 9.70
     - 28.1
     -
     - clk_word 4.405, ref_clk 1.934, clk_half 1.722, clk_r 1.640
   * - deser, lane a
     - 2.87
     - 8.3
     - 140
     - clk_r 1.388, clk_half 1.127, clk_word 0.359
   * - deser, lane b
     - 2.62
     - 7.6
     - 134
     - clk_r 1.232, clk_half 1.016, clk_word 0.376
   * - fll
     - 0.87
     - 2.5
     - 304
     - ref_clk 0.670, clk_word 0.195
   * - prbs_check, lanes a and b
     - 1.29
     - 3.7
     - 144
     - clk_word 0.638, 0.651
   * - packer, lanes a and b
     - 0.98
     - 2.8
     - 72
     - clk_word 0.486, 0.498
   * - bringup
     - 0.35
     - 1.0
     - 70
     - ref_clk 0.354
   * - regs
     - 0.17
     - 0.5
     - 178
     - ref_clk 0.174
   * - path, lanes a and b
     - 0.22
     - 0.6
     - 35
     - clk_word 0.162, clk_r 0.059
   * - rx_digital, synchronisers and ports
     - 0.33
     - 1.0
     -
     -
   * - error_counts, cal_status and offset_cal, both lanes
     - 0.15
     - 0.4
     - 707
     -
   * - all
     - 34.52
     - 100.0
     - 2,108
     -

The flow bench also writes the table by block and domain together, ``flow/power/breakdown.txt``
in its run folder. 95.2 % of the registers take the run's activity. Twelve of the fourteen clock
gates are held off in the PRBS run. By OpenSTA's groups, the flip-flops draw 9.79 mW, the clock
trees 9.76 mW and the gates between registers 14.97 mW. Each lane's data path costs about
11.5 mW, most of it dsw's logic, which works out every slot's decision for every start phase
from the 40 samples each cycle.

Unmet rows
~~~~~~~~~~

Every row is met at every corner where it is bound in the clean-clone CI run of commit 578e544,
apart from two:

- logic_energy, 17.46 pJ/bit at tt against at most 10 (section Energy), so the receiver takes
  26.3 pJ/bit
- supply_sensitivity, 165.5 ppm/mV at ss against at most 100 (section Clock)

The open items of the sign-off also hold design budgets that are missed inside the
specification's limits:

- the ring's top code at ss (622.1 MHz) and at the crossed corner ss, 1.71 V and -40 °C
  (606.9 MHz, reference_ring bench) against a budget of 650 MHz, extracted ring fed by the
  user's pfet mirror
- the CTLE's boost (12.5 to 18.6 dB) and swing (253 to 747 mVppd) with the passives crossed
  against the process, and its current of 2.87 mA at ff against 2.5 mA, schematic
- the termination, 117.8 ohm at ss and 84.5 ohm at ff, schematic
- the sampler's hysteresis (2.75 to 3.75 mV at tt) and a residual offset above the 5 mV budget
  in 5 of 24 samples, inside the 12 mV limit
- the loop's ring error after a band move on a supply or temperature ramp (up to 857 ppm against
  600 ppm, model, before the ramps left the model bench for ``make ramps``)
- the fine code's reach past the next band (0.37 to 0.51 % against 1.3 % planned), extracted ring
- the ring's excursion through a code change (1,771 to 3,408 ppm against a budget of 1,000 ppm)
  and its supply sensitivity at ss (165.5 ppm/mV against 100 ppm/mV), extracted ring with the
  DAC's schematic
- the transistor lane's cost of 1.20 to 1.31 CPU s a simulated bit, against a budget of about 1
- the logic bench runs the loop on stand-in ring curves, and one listed miss of the window tests
  (a lone bit that is the first edge after reset and lands at e3 is lost)

Curves
------

The curves below are model estimates, made by ``make tolerance`` (once outside CI) with
the model's inputs measured at each corner by the model bench's own steps: the front end's step
response on the schematic, the sampler's trimmed offset on the schematic and the ring's code
table and phases on the extracted ring. Each point is a run of the link model with 0.03 UI rms
random jitter on the data edges and channel ISI, no noise and no sampler mismatch. Every curve
here comes from one run of ``make tolerance``'s steps on commit e9c9313, ring_dac drawn by hand
with both lanes' loads, outside CI.

The ring's table is read from 8 to 24 ns after its enable, while its 16 pF on vbn still settles
(open as ring_start_settling). The model's ring therefore sits at 500 MHz where the settled ring
would run 300 to 1,000 ppm slower, which is the same as data that much faster. The edges of the
frequency-offset ranges below may so lie up to 1,000 ppm further toward negative offsets, less
than the sweep's 2,500 ppm step. The jitter and margin runs at +2000 and -2000 ppm are in effect
at about +2300 to +3000 and -1700 to -1000 ppm.

Command and cost
~~~~~~~~~~~~~~~~

``make tolerance`` measures the model's inputs at tt, ss and ff, runs the three sweeps at each
corner and draws the four plots below. Its reports are kept in ``build/tolerance/CORNER/``
(``measure.txt``, ``frequency.txt``, ``jitter.txt``, ``margin.txt``) and the eye widths in
``build/tolerance/eyes.txt``. A step that fails writes its error where its report would have
been, and the target stops. Every point is a run of 10^6 bits with the model bench's seed
(2024), so the points of one sweep share their bits and random jitter. The run of commit e9c9313
took the three corners at once, 731 to 779 s of wall time a corner, beside the flow of a release
run on the same 8-core machine. Its CPU was not summed.

The model's inputs in that run:

====== ================================= ================ ===========================
Corner Ring (MHz), band and fine         Sampler offset   Step at the sampler inputs
====== ================================= ================ ===========================
tt     500.035 at band 9, fine 45        -1.38 mV         214.8 mV
ss     500.009 at band 9, fine 299       -0.94 mV         223.3 mV
ff     499.990 at band 7, fine 205       -1.58 mV         207.8 mV
====== ================================= ================ ===========================

Frequency-offset tolerance
~~~~~~~~~~~~~~~~~~~~~~~~~~

The data's frequency offset is stepped away from 0 ppm in each direction until a run gives an
error, and three offsets further. Positive offsets are data faster than 1 Gb/s. The ring's own
error against 500 MHz (+70, +18 and -20 ppm at tt, ss and ff) comes off the offset shown.

.. figure:: frequency_tolerance.png

   Errors in 10^6 bits against frequency offset, model (estimate), tt, ss and ff.

====== ===================================== ======================== =======================
Corner Error-free range (ppm, 10^6 bits)     First failing offsets    Errors three steps on
====== ===================================== ======================== =======================
tt     -20,000 to +15,000                    -22,500 (1), +20,000 (1) 20 at -30,000, 42 at +27,500
ss     -22,500 to +10,000                    -25,000 (3), +15,000 (1) 81 at -35,000, 105 at +25,000
ff     -20,000 to +20,000                    -22,500 (1), +22,500 (1) 33 at -30,000, 21 at +30,000
====== ===================================== ======================== =======================

The specification's rows hold at +-2000 ppm, and every corner is error-free over at least
+-10,000 ppm in these runs. The fast side is the narrower one at tt and ss, and ff is even. One error in 10^6 bits at the first failing offset is a single event, so the edge of the
error-free range is known to one step only.

Jitter tolerance
~~~~~~~~~~~~~~~~

Sinusoidal jitter is added to the data edges at 0 ppm on top of the 0.03 UI rms random jitter
and channel ISI. At each frequency the amplitude at which the first error appears in 10^6 bits
is found by bisection in seven steps, from 0 to the largest amplitude tried: 8 UI peak to peak,
or less above 20 MHz, where 0.8 / (pi f UI) keeps the edges in order. The step of the search is
1/128 of that amplitude (0.0625 UI up to 20 MHz, 0.010 UI at 200 MHz).

.. figure:: jitter_tolerance.png

   Sinusoidal jitter at the first error against its frequency, model (estimate), tt, ss and
   ff, with 0.03 UI rms random jitter and channel ISI.

=============== ======= ======= =======
Frequency (MHz) tt      ss      ff
=============== ======= ======= =======
0.1             none    none    none
1               6.38    5.19    7.00
3               2.25    1.63    2.63
5               1.06    1.25    1.56
10              0.69    0.56    0.88
20              0.44    0.31    0.44
50              0.24    0.20    0.32
100             0.26    0.16    0.30
200             0.25    0.18    0.26
=============== ======= ======= =======

Amplitudes are UI peak to peak. "none" means no error up to 8 UI. The receiver follows slow
jitter, because every window starts from the edges it sees, and the tolerance falls with
frequency. From 50 MHz up it stays between 0.16 and 0.32 UI, near the smallest sampling margins left
after ISI and random jitter (0.12 to 0.27 UI below).

Sampling margin
~~~~~~~~~~~~~~~

For every bit read right in a run at +2000 and at -2000 ppm, the model notes how far the read
instant lies from the data's threshold crossing before it (early margin) and after it (late
margin). The scan counts the bits that would be read wrong if every read instant moved by a
given shift, with the window decisions held, so it is a bathtub of the chosen samples.

.. figure:: bathtub.png

   Error ratio against a shift of the read instant, model (estimate), tt, ss and ff, 10^6 bits
   at +2000 ppm (solid) and -2000 ppm (dashed).

====== ====================== ====================== =========================
Corner Early margin (UI)      Late margin (UI)       Errors at +2000, -2000 ppm
====== ====================== ====================== =========================
tt     0.202, 0.194           0.137, 0.152           0, 0
ss     0.146, 0.119           0.131, 0.135           0, 0
ff     0.274, 0.273           0.268, 0.277           0, 0
====== ====================== ====================== =========================

Each pair gives the +2000 ppm run first. The smallest margins, 0.137, 0.119 and 0.268 UI at
tt, ss and ff, are those of the model bench in the release run of commit e9c9313, which
measures its inputs with the same steps. The smallest margin of a single run of 10^6 bits is
known to about 0.01 UI only, since a sub-ppm change of the ring moves it that much.

Eye at each corner
~~~~~~~~~~~~~~~~~~

.. figure:: eye_corners.png

   Differential CTLE output at the sampler inputs, model on the step response of each corner's
   schematic front end, PRBS7 at +1000 ppm.

The model's eye is drawn for the lane bench's stimulus (PRBS7 at +1000 ppm) from the step
response of the channel, termination and CTLE loaded by the samplers, simulated on the
schematic at each corner. Its widths are 0.918, 0.850 and 0.959 UI at tt, ss and ff. ``python3 -m rx.plot eyes doc/eye_corners.png`` draws it from the inputs that
``make tolerance`` measured.

.. figure:: eye_tt.png

   Differential CTLE output over the PRBS7 block of the tt lane, transistors (extracted ring,
   other blocks schematic), from the release run of commit e9c9313.

The transistor lane's eye widths at every corner are in the Specification section. Only the tt
eye is drawn, by ``python3 -m rx.plot eye`` from the lane bench's run folder (``make lane`` keeps
one).

Training
~~~~~~~~

.. figure:: training.png

   Ring frequency from bias_en at tt, the loop's bit-exact model on the ring table measured on
   the extracted ring (model).

The trace comes from the loop's bit-exact model (``rx/model/fll.py``) through
``python3 -m rx.bench.model --training-plot doc/training.png``, run once outside CI on commit
e9c9313. The ring stays within 600 ppm of 500 MHz from 157.7 us at tt, as in the release run.

Channel
~~~~~~~

.. figure:: channel_loss.png

   Loss of the channel deck between 50 ohm ports, with the delay taken out (model of the
   channel, drawn from the deck).

The channel deck has 14 dB of loss at 500 MHz and is 50 ohm at both ends within 1 % up to
2 GHz. The plot comes from ``python3 -m rx.model.channel --plot``.

Its loss, with the delay taken out, is fitted by three constant-resistance bridged-T sections
ahead of a 1 ns ideal line, 126 elements in all. The line's own 21 ns of delay is not simulated,
because a blind receiver does not see it.

Ring codes
~~~~~~~~~~

.. figure:: ring_codes.png

   Ring frequency against code at tt, ss and ff (extracted ring, with the lane's loads and port
   wire estimate).

The curves come from ``python3 -m rx.bench.ring --plot``, run once outside CI on commit e9c9313
after ``make extract``. They span 329.3 to 687.8, 327.8 to 622.6 and 337.9 to 758.2 MHz at tt, ss
and ff, with 500 MHz at band 9 fine 45, band 9 fine 299 and band 7 fine 205.

Layout
~~~~~~

.. figure:: ring_layout.png

   The drawn ring (extracted in every bench that holds it).

The ring is drawn in Magic by ``layout/ring.tcl`` (``make layout``) and plotted by
``$PYTHON_EXE layout/plot.py``. Each phase runs on its own met2 track padded to one common
length between grounded shields, which gives 11.62 to 11.88 fF of wire a phase.

.. figure:: logic_layout.png

   The routed logic, rx_digital, from the flow bench of the release run of commit e9c9313.

``make doc/logic_layout.png`` draws it from the flow's 6_final.gds. The channel loss and ring
layout plots were drawn again on commit b514182 by ``make plots``'s commands and came out the same.

Open points
-----------

- The tolerance run's inputs came from ``rx.bench.model``'s measure_response, measure_sampler
  and measure_ring with the shorter DAC sweep and the 24 ns phase transient that the model bench
  now uses. At ss the short sweep puts the ring 0.6 ppm above the whole sweep, which moves the
  smallest margin of one run of 10^6 bits by about 0.01 UI.
- The model's phases have a largest spacing 0.7 to 1.0 ps above the ring bench's row (205.3
  against 204.3 ps at tt, 205.7 against 204.7 ps at ss, 204.0 against 203.3 ps at ff), with a
  24 ns or a 48 ns transient alike, so the two benches measure the spacing differently.
- Every curve is a model estimate with one seed a point. No noise, no sampler mismatch and no
  supply noise are modelled, and 10^6 bits prove no low error rate.
