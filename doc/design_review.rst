Design review of the plan
=========================

The plan was reviewed before design work by reviewers who had no part in it. Each finding below
has a failing case worked by hand, the fix taken into the plan, and the test or run that covers it
in this repository. Where that test does not exist yet, the row says so, and the part stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A lone bit after a run, narrowed by ISI to two samples, shows edges e0 and e2 only. The
       old fallback read w2, past the bit, and moved on by 6, losing the bit.
     - high
     - New window row. With e0 and e2 only the bit is w1, the window is flagged, and the next
       start is s+2 on the bit's closing edge.
     - ``tests/test_window.py`` and the logic bench's window module hold the model and the RTL
       to the row and compare both with the sent bits, with the lone bit 2.8 samples wide after
       a run of four swept over a sample and every start phase at +-2000 ppm. Until the third
       review the test compared the RTL with the model only (row 14). ber_plus and ber_minus
       in the model bench.
   * - 2
     - The rule samples 0.4 to 0.6 UI after the edge it saw. With 0.65 UI of eye at ss, phase
       error and 0.03 UI rms jitter on both edges, hundreds of errors in 10^6 bits are expected.
     - high
     - Eye budget of 0.80 UI at every corner, so the CTLE leaves at most 0.20 UI of crossing
       spread. The limit of 0.55 UI at ss is unchanged.
     - The lane prints ``eye_width_ui`` at every corner (row eye_width_slow at ss). The model
       bench prints ``margin_ui`` and the rows ber_plus and ber_minus at every corner.
   * - 3
     - An 8-bit fine code of 300 ppm spans only 1.28 band steps, so with fine held at mid-code
       during the band search 500 MHz can fall outside fine's reach.
     - high
     - Fine is 9 bits, mean step 270 ppm, band spacing at most 5.5 %, band search at fine 256.
     - Logic bench cases ``nearest_band_*`` with 500 MHz 0.05 % below f(b, 256) and 0.95 band
       step above. Ring bench rows fine_step and tune_gap, and its figure
       ``fine_reach_min_pct``. Row acquisition at every corner.
   * - 4
     - At -2000 ppm a window at slot phase 4 that sees e1 only moves by 6 and skips the next
       slot. A five-valued carry cannot say "no start", so the RTL repeats a bit.
     - medium
     - Six-valued carry between slots (phase 0 to 4, or no start), a 6:1 select a slot, slots
       composed in pairs.
     - ``tests/test_window.py``, RTL against the sequential model bit for bit at +-2000 ppm
       with jitter, and the slot-phase-4 case. The timing of the six-valued carry loop in
       ``flow/estimate.sh dsw`` (row 15). flow_setup is not built yet.
   * - 5
     - Benches repeating characterisation and faults rerun at every corner filled 8 cores for
       about 28 minutes before any build.
     - medium
     - The model bench characterises only what the model reads. Mismatch runs only in the
       sampler bench. Benches still share no results.
     - CI wall time is recorded in "Continuous integration and releases".
   * - 6
     - Twenty clock buffers at about 90 uA each add about 3 mW. The lock error after tracking is
       up to 490 ppm, not 450 ppm.
     - low
     - Clock buffer budget 4 pJ/bit, lane total 15 pJ/bit, lock error budget +-490 ppm.
     - Row energy at tt from the lane. Row acquisition in the model bench.

Second review
-------------

Three more cases were found by reading the plan and the specification. Nothing was simulated
for them when they were found.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 7
     - The band search keeps the highest band whose mid-code is below 500 MHz and then freezes
       it. With the mid-code at 475 MHz and the next band at 501 MHz, fine locks near code 451
       with about 1.6 % left. A supply step from 1.80 V to 1.89 V or a warm-up from -40 to
       125 °C slows a starved ring by several percent, so tracking runs into code 511 with the
       ring about 3 % slow, while every bench locks at one fixed supply and temperature.
     - high
     - The band search keeps the band nearest 500 MHz, and fine's range is sized for drift
       after lock over the full supply and temperature range. Tracking keeps working after
       lock, and the model runs a supply and temperature ramp after acquisition.
     - fll keeps the band nearest 500 MHz (logic bench ``nearest_band_*``). The model bench
       runs a supply and a temperature ramp after lock and prints the largest ring error. The
       ramps still leave 600 ppm at each band move (``fll_drift`` in ``signoff/pending``).
   * - 8
     - The fine-step row is judged on a perfectly matched DAC. In a binary-weighted 9-bit DAC
       the carry from 255 to 256 has a step sigma of about 22.6 unit sigmas, so with 2 % unit
       mismatch about one die in seven exceeds 400 ppm at that code alone.
     - medium
     - The ring bench adds fixed-seed mismatch samples of ring_dac by operating point around
       the major carries of each band and reports the worst step as fine_step.
     - The ring bench runs eight fixed-seed mismatch samples of ring_dac by operating point over
       every fine code of the bands that reach 500 MHz, and reports the worst step as
       fine_step (row 12).
   * - 9
     - Bring-up has no defined response to a calibration that finishes with a sampler out of
       trim range. The search ends at a rail and sets cal_fail, the 50 us time-out never fires,
       and the lane would enter run with a misplaced sampler.
     - medium
     - offset_cal always signals done. Any cal_fail bit then sends bring-up to its error state,
       with cal_fail[9:0] readable in regs. The logic bench runs that case.
     - Logic bench ``calibration_cannot_succeed``: samplers at +100 and -95 mV end in the error state
       with cal_fail read over APB.

Third review
------------

The first transistor lane was reviewed with its netlists, waveforms, RTL and tests, and each
case below was shown by simulation of what had landed. The fixes were taken and each case is
kept as a test or a bench figure.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The ring's own node capacitance is about 18 fF and each added fF a phase adds about
       0.085 ns. At ss the top code gave 544 MHz with the 4 fF estimate and 427 MHz with the
       10 fF that a drawn node will have. The band DAC spanned 2.08:1.
     - high
     - The band ladder spans 2.26:1 (2.58:1 with fine), and the ring's devices are twice as
       wide. The range is 372.6 to 749.4 MHz at ss with the lane's estimate, and 311.5 to
       633.6 MHz with 10 fF a phase, where 500 MHz sits at band 11.
     - Ring bench rows tune_low and tune_high at every corner. ``RING_WIRE_FF=10 python3 -m
       rx.bench.ring --short --corner ss`` outside CI.
   * - 11
     - At ss, band 13, the W=0.42 L=0.5 nfet switch of fine[8] carried at most 1.13 uA of the
       2.78 uA its bit needed. Current fell 4 % from fine 255 to 256, and 500 MHz was crossed
       three times in one band.
     - high
     - Every switch is an nfet at the source of its units with a full-swing gate, sized to the
       units it carries, so it never limits them.
     - Ring bench figure ``fine_reversals_top_band`` (every code of band 15 at the corner by
       operating point), 0 at tt, ss and ff. The decode test in ``tests/test_ring.py``.
   * - 12
     - The unit pfet (W=0.42 L=1) had about 12 to 15 % sigma of current, so the step 255 to
       256 had a sigma of about 850 ppm and each 15 to 16 carry exceeded 400 ppm with a
       probability of about 24 %.
     - high
     - Fine is proportional to the band. Units are nfets of W=0.42 L=16, fine[4:0] binary and
       fine[8:5] fifteen unary segments of 32 units, so no carry changes more than 63 units.
     - Ring bench row fine_step, worst over eight mismatch samples (seeds 101 to 108):
       315.9, 279.0 and 354.8 ppm at tt, ss and ff. Figure ``fine_reversals_samples``.
   * - 13
     - Two lone bits narrowed to 2.8 samples in ``101100111000 0000 1 0000 1 0000 11001011``
       at 0 ppm: the first window moved 4 onto the early closing edge, and the second lone bit
       was read as 0. 30 of 180 cases lost a bit.
     - high
     - An unlisted window whose last edge is e4 moves by 5. A slot still holds at most two
       starts. 0 of 180 cases lose a bit, in the model and in the RTL.
     - ``test_second_lone_bit_model``, ``test_second_lone_bit_rtl``,
       ``test_every_pattern_against_the_article``, ``test_at_most_two_starts_per_slot``, logic
       bench ``second_lone_bit``.
   * - 14
     - The drifting lone-bit test compared the RTL with the model only, so it passed while bits
       were lost at +-2000 ppm. Row 1 named it as cover.
     - high
     - Every window test that recovers data compares with the sent bits as well as the model.
       Three tests of RTL structure compare with the model only and say why.
     - ``test_lone_bits_drifting``, ``test_lone_bit_aligned``, ``test_long_runs``, the logic
       bench's window module.
   * - 15
     - dsw's stage 2 gave carry_q to bits[7] at 13.7 ns, 6.0 ns over the 8 ns period, in an
       unsized estimate at ss_100C_1v60.
     - high
     - Slot tables are joined in pairs, quads and the whole group, one select a stage. The
       loop is one AND-OR on a one-hot carry, and packing has two stages of its own. Worst
       slack +1.84 ns, loop 4.80 ns. That structure cost 1,052 flip-flops and was replaced by
       a serial chain (row 26 of the last review).
     - ``make estimate`` (``flow/estimate.sh dsw``), run by hand, not in CI.
       ``tests/test_estimate.py`` holds the script itself to a known answer. flow_setup later.
   * - 16
     - An unknown d for six words after reset froze carry_q at X for ever, and carry values 6
       and 7 indexed past the table.
     - medium
     - A checked one-hot carry restarts at phase 0 when it is unknown or illegal, and an
       unknown or impossible group count gives an empty group.
     - ``test_unknown_samples_after_reset``, logic bench ``unknown_samples_after_reset`` and
       ``illegal_and_unknown_carry``. Each fails with the fix undone. The reset test
       (reset_unknown) does not: with the carry stuck at X the packer gives empty groups, so
       every output stays defined while no word comes out.
   * - 17
     - The channel's Z0 magnitude was 170 ohm at 10 MHz, 101 ohm at 100 MHz and 76 ohm at
       500 MHz, because 14 dB had been put into 20 cm.
     - medium
     - The channel is a 3.2 m 50 ohm stripline. Its loss, delay taken out, is fitted by three
       constant-resistance sections ahead of a 1 ns ideal line, 126 elements in place of 2,598.
     - ``test_line_impedance_near_50_ohm``, ``test_port_impedances_near_50_ohm`` and
       ``test_pulse_matches_s21_ifft`` in ``tests/test_channel.py``.
   * - 18
     - CI failed on a 2.0 GHz machine. The lane at ff passed its 40 minute time-out, with the
       tt lane at 8.9 CPU s a bit.
     - high
     - The lane deck saves only what it writes, runs KLU with a node tolerance of 10 uV and
       sends 158 bits. The tt lane went from 12.2 to 3.1 CPU s a bit on one shared machine with
       no figure moved. Time-outs are at least twice the measured times.
     - The CPU sum that ``.ci/run`` prints, recorded in "Continuous integration and releases".
   * - 19
     - The drawn ring carried 16.8 fF of wire a phase where ring_dac was sized for 10 fF. On
       that extraction the ring's top code at ss was 476.6 MHz, under the 550 MHz of tune_high.
     - high
     - Each phase track covers only its own hop, padded to one length, and the ports sit on the
       output taps, which gives 11.7 fF a phase. ring_dac's band unit is 222 nA in place of
       169 nA (45 units in the reference diode in place of 59), so full scale is 31 % higher at
       unchanged ratios. The lane keeps an estimate of 2 fF a phase for the wires from the
       ports to the clock buffers.
     - tune_high and tune_low of the ring bench on the extracted ring at tt, ss and ff. With
       both fixes undone (first floorplan, 59 units) the ring bench at ss gave 476.6 MHz at
       the top code, run once outside CI.
   * - 20
     - The model bench cost 445 to 467 CPU s a corner against 3 minutes planned. A planted
       CTLE fault reruns it at three corners and the lane repeats its ring steps, which took
       CI near its 120 CPU-minute budget.
     - medium
     - The ramps left the bench (``make ramps``, outside CI). The model's DAC sweep is short
       and filled by segment shape, its phase transient is 24 ns and its ring transients run
       KLU. Gated and ring figures are unchanged at tt, ss and ff. It costs 259 to 324 CPU s a
       corner, still over plan (134 to 166 s in the clean-clone CI run of commit e5ad680).
     - ``cpu_s`` of the model bench at every corner, the short-sweep and fill tests in
       ``tests/test_ring.py`` and the CPU sum that ``.ci/run`` prints.
   * - 21
     - A model run with many errors cost errors times bits to count. On synthetic streams with
       10 % of the bits wrong it took 2.8 s at 10^5 bits and 6.4 s at 2 x 10^5 bits, which
       stalled the jitter sweep and would have sent a model bench with a closed eye into its
       time-out.
     - medium
     - The error count searches chunk by chunk and may stop at a limit.
     - ``test_error_count_searches_only_up_to_the_next_error`` in ``tests/test_link.py``
       (samples read, which a whole-stream search exceeds tenfold), ``test_count_matches_link_count``
       and ``test_count_stops_at_its_limit`` in ``tests/test_tolerance.py``, and the recorded
       ``make tolerance`` run.
   * - 22
     - A sampler with its trim polarity reversed runs calibration to code 0 or 63 and keeps 90
       to 135 mV of offset, and the sampler bench stopped on its preset check without a figure.
     - high
     - The bench's residual search reaches +-256 mV with a 256 mV preset, and it steps at
       10 ps.
     - The planted fault ``tests/faults/sampler_trim_polarity.patch`` (offset_after_trim) and
       ``test_bench_measures_a_reversed_trim``.
   * - 23
     - A CTLE degeneration resistor seven times its value cuts the DC gain by 24 dB and closes
       the model's eye at every corner.
     - high
     - None in the design. The fault is planted so that the model's rows are seen to move.
     - ``tests/faults/ctle_degeneration.patch`` (ber_plus) at tt, ss and ff.
   * - 24
     - deser's clk_half to clk_word handover and offset_cal's sampling of d on clk_word fail
       hold by 1.4 to 5.1 ns once the divided clocks have a real tree.
     - high
     - deser runs on clk_r alone and loads the group one clk_r cycle before clk_word rises,
       held for a word cycle. offset_cal votes on the group.
     - flow_hold (+0.311 and +0.114 ns routed, in the one flow run outside CI) and the logic
       bench's calibration cases.
   * - 25
     - The data path's reset, released on clk_r into clk_word registers, fails removal by
       5.7 ns.
     - high
     - The reset also holds the divider, so clk_word first rises three clk_r cycles after the
       release. The SDC drops the removal check there and keeps recovery.
     - flow_hold and the reset bench.
   * - 26
     - The fll's search and prbs_check's count miss 125 MHz by 8 to 14 ns at the slow corner.
     - high
     - The fll registers its count, error and choices and decides four cycles after a window's
       end, and the model follows. prbs_check checks all bits at once and adds a cycle later.
       Adders are Brent-Kung and no maj3 cells are used.
     - flow_setup (+0.049 ns at the slow corner routed, in the one flow run outside CI) and the
       logic bench's test_fll and test_prbs.
   * - 27
     - The APB read mux misses its 2 ns input and output budgets by 2.2 ns.
     - medium
     - prdata and pslverr are registered at the end of the setup phase.
     - flow_setup and the logic bench's register test.

Review of the trained lane
--------------------------

The trained lane was reviewed with its RTL, constraints and tests, and the clock was simulated on
the extracted ring. The rows below are those that concern the control logic, deser, the logic's
implementation, ring_dac and the bias, numbered as in that review. Each logic fix has a patch in ``tests/undone`` that undoes
it in a copy, and ``make undone`` runs the named tests there, which must fail.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - deser kept eight 2-bit part counters that nothing brought back together once they
       differed. A runt clk_r pulse when en clamps the ring, or in the ring's first cycles, could
       step some of them and not others. Every later word was then wrong while STATUS showed
       run and locked, through any number of restarts.
     - high
     - Every load and both divided clocks are decoded from one count, so a slipped count takes
       them all with it. Every clk_r and clk_word register is held in reset while en is low and
       released through its synchroniser once the ring runs.
     - Logic bench, ``test_lane``. deser_slip_realigns steps the count by force in run and
       requires the PRBS errors to stop by themselves (7 errors, none after). deser_slip_then_restart
       steps it, restarts and requires error-free words (0 errors in 375 words).
       enable_dropped_mid_word drops enable a few clk_r cycles into a word, requires the data
       path and word clock held in reset, and error-free words after the new bring-up.
       Zero-delay RTL cannot show a pulse that only some flip-flops see, so the forced step
       stands for it. ``make undone`` undid each part. With a count a part (deser_count) the
       errors went on from 352 to 1,483 in 6 us. With that and the reset hold
       both undone (deser_repair), 1,304 errors in 375 words after the restart. With the reset
       hold alone undone (reset_hold), the data path is out of reset while en is low and
       enable_dropped_mid_word fails.
   * - 17
     - Lock was never lost. With the ring 3 % slow after lock, STATUS stayed in run with locked
       set while fine crept one code a window.
     - medium
     - Four tracking windows running whose count is 32 or more off (about 7,800 ppm) clear
       locked, set a sticky lost_lock bit (STATUS bit 5) and start the band search. Bring-up goes
       back to its loop state, with its time-out, then calibrates and returns to run. The
       threshold is now 49 counts (row 28 of the last review).
     - ``test_lane.lost_lock_on_slow_ring``: the ring 3 % slow after lock, lost_lock set 129 us
       later (four windows and the one in progress allow 164 us), back in run 282 us after the
       loss at 500.06 MHz. ``test_fll.model_matches_rtl_through_lost_lock`` holds the model to the
       RTL window by window through the loss, and ``tests/test_fll.py`` checks the rule in the
       model both ways and just short of it. Undone by ``make undone`` (lost_lock), lock is never
       lost and both tests fail.
   * - 18
     - A code override left the loop deciding on codes it no longer drove, with locked set, and
       releasing the override put its drifted code on the ring.
     - medium
     - While an override is set the loop holds its codes and decides nothing, and locked reads
       0. Bring-up takes the override's codes as the loop's result. On release the loop searches
       again from band 8, and bring-up goes through its loop state and calibration.
     - ``test_lane.override_holds_loop``: codes overridden in run for 250 us, the loop's codes
       unchanged at band 12 fine 312 and locked 0, then released and locked again 279 us later,
       inside the 500 us acquisition limit. Undone by ``make undone`` (override_hold), the loop
       walked from band 12 fine 312 to band 15 fine 504 in the 250 us, losing its lock on the way.
   * - 19
     - PRBS enable and select cross as separate bits, so writing both at once could check one
       word on the wrong taps and keep its errors.
     - low
     - A change of the synchronised select restarts the checker and clears its count.
     - ``test_prbs.select_one_word_late``: select one word cycle after enable, the first PRBS31
       word checked on PRBS7's taps, 0 errors counted. Undone by ``make undone`` (prbs_select),
       7 errors counted.
   * - 20
     - clk_r was constrained at 500 MHz only, but the band search runs the ring to its top code,
       and the fll counts the word clock divided from it. Nothing timed the divider or the count
       there.
     - medium
     - The flow bench times clk_r again at the ring's top code, 1.50 ns with the slow library
       and 1.30 ns with the fast one, into deser's count and dividers, the data path's reset
       stages, the fll's word count and Gray register and the synchroniser's first stage, and
       prints the worst slack. Timed on the first routed database it missed by 0.30 ns, so the
       count became a Johnson count with a synchronous reset and the word count two bytes with
       a registered carry (Design failures, section Logic through the flow). The constraints
       state that the reset stages only fall at a clock edge.
     - ``top_code_slack_ns`` of the flow bench in CI: +0.174 ns at the slow corner and
       +0.110 ns at the fast one (the clean-clone CI run of commit 6a284b6). Its parsing has
       tests in ``tests/test_flow.py``. The logic bench's 36 cases and the reset bench pass on
       the new count, and ``make undone`` still fails the deser patches' cases.
   * - 21
     - The energy row covers the analog lane only, and the datasheet gave nothing for the
       logic.
     - medium
     - The flow bench reads the logic's power at tt from the routed netlist and its SPEF, with
       the switching of a PRBS run of rx_digital in run (``bench/logic/activity.py``, 4 us of
       PRBS7 at 1 Gb/s written to ``activity.vcd``), and breaks it down by block and clock
       domain. The datasheet's section Energy gives the lane's figure, the logic's and their
       sum. Clock gating of what idles in run was left to the energy work that followed
       (row 26 of the last review).
     - ``logic_power_mw`` and its breakdown from the flow bench in CI: 33.5 mW at tt,
       33.5 pJ/bit beside the lane's 9.34, 42.9 pJ/bit for the receiver
       (the clean-clone CI run of commit 6a284b6). With the ports alone annotated, OpenSTA left
       the word clock's tree still, since a register drives it, which would keep a figure near
       the review's 5.6 mW. The measurement's tests are in ``tests/test_power.py``.
   * - 22
     - The flow was not a bench of CI, and with it CI would not land on a two-core machine
       inside 120 minutes.
     - medium
     - The flow is a bench of ``signoff/rx.toml`` on two threads (since listed first and run
       on every core). The lane bench no longer runs
       the model's link runs and phase transient, which it does not read, the spacing bench
       reuses its last search run, and the ring, sampler and spacing transients run with KLU.
     - The CPU sum that ``.ci/run`` printed in the clean-clone CI run of commit 6a284b6: 258.8
       CPU minutes with the flow's 96.9, still over the 200 that fit a two-core machine. With the
       reworked logic the clean-clone CI run of commit e5ad680 took 142.6 CPU minutes in 1559 s,
       the flow 68.7 of them on 8 threads, and bench_cpu was closed ("Continuous integration and
       releases").
   * - 23
     - deser was one shift register on clk_r, about 115 flip-flops at 500 MHz, not the 1:2:2
       deserialiser of the specification.
     - medium
     - Ten samples to a 20-bit pair on clk_r, two pairs to a 40-bit quad on clk_half (clk_r / 2),
       the quad to the group on clk_word. Each wider register loads one fast cycle before its slow
       clock rises and holds for the slow clock's cycle, stated in the constraints as hold
       multicycles. 39 flip-flops stay on clk_r after synthesis, 61 run on clk_half.
     - ``test_window`` (nine cases bit for bit against the window model through the new deser),
       the reset bench, and the flow's hold slack. One routed run outside CI met all four flow
       rows: hold +0.117 ns at ff_n40C_1v95, setup +0.201 ns at ss_100C_1v60, deser's
       handovers holding with +0.475 ns (pair into previous, slow corner) and +0.216 ns
       (previous into quad, fast corner).
   * - 24
     - A code change while data flows threw the ring far past what the window rule tolerates.
       The fine units hung their gates on nf and were switched at their sources, so about 540
       units' gate charge came and went on a node that a diode of I_B/14 restores in about
       300 ns. Fine 255 to 256 at tt gave -47,000 ppm for two cycles and about -11,000 ppm for
       hundreds of ns, and the band move at a fine rail about +30,000 ppm for over 300 ns.
     - high
     - Every unit conducts all the time through a cascode and is steered at the cascode's drain,
       by low-threshold nfets into its summing diode or by low-threshold pfets into a dump diode
       of the same size, both networks gated by the code bits. The decode breaks for a few tens
       of ps of each edge before it makes, since make-before-break drivers slowed the DAC's sweep
       tenfold, and the cascode drain carries the unit's current meanwhile. The mirrors from pb and pf are short, so both settle in about 1 ns,
       and vbn carries 16 pF. nr and the cascode biases carry MIM capacitors. nf follows the band
       current and carries none ("The clock" gives the reason). All thirteen code
       bits come from one ref_clk register in rx_digital.
     - Row code_step_excursion, ``step_excursion_ppm`` of the ring bench at tt, ss and ff: fine
       31 to 32, 223 to 224 and 255 to 256, and the band move at a rail. The measure's tests
       are in ``tests/test_clock.py`` and ``tests/test_ring_steps.py``. ``make codestep`` runs
       the transistor lane through a fine step and a band move at tt. The 1,000 ppm budget is
       open as ring_step_budget, and the bias that the ring's start-up settling puts on the
       reading as ring_start_settling. With the fix undone (ring_dac as it was before the rework, the
       same bench code, tt, run once outside CI) the bench reads 7,736, 13,958 and 22,534 ppm on
       the three fine steps and 50,239 ppm on the band move, so the row fails. The transistor
       lane compared against the sent bits does not catch it: ``make codestep`` gave 0 errors in
       127 bits on both designs.
   * - 25
     - The starving current followed the supply: bias XM4 (nfet L=0.5, drain on vbp_dac) and
       ring_dac M1 (pfet L=0.5) had no cascode, and the ring moved about 298 ppm/mV at tt and
       331 ppm/mV at ss at the 500 MHz code.
     - medium
     - Low-threshold cascodes on their own gates over the bias cell's DAC reference (M1 and M4),
       ring_dac's M1, the copies of pb and pf into vbn and the copy of vbn into vbp, and the
       units behind cascodes.
     - ``supply_ppm_per_mv`` of the ring bench at tt, ss and ff, with ``tests/test_supply.py``.
       ss stays over the 100 ppm/mV budget, mostly from the ring itself, and is open as
       ring_supply. ``make supplystep`` runs the model through a 50 mV supply step.

Review of the repaired logic, the reworked DAC and the logic's energy
---------------------------------------------------------------------

The repaired control logic, the reworked ring_dac, the flow in CI and the logic's power figure
were reviewed with their RTL, constraints, schematics and tests. The review worked cases through
the RTL and the constraints by hand and in Icarus, swept ring_dac's fine codes by operating point
at ff, 1.71 V and 125 °C, read the tt Liberty, ran a clean clone, reran the earlier review's
Icarus cases on the repaired RTL and stepped the extracted ring with its DAC through a fine step
and a band move. No limit was changed. Each logic fix has a patch in ``tests/undone`` that undoes
it in a copy, and ``python3 -m rx.bench.undone`` runs the named tests there, which must fail.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The logic drew 33.5 mW at tt (routed netlist, a PRBS run's activity), 33.5 pJ/bit beside
       the lane's 9.34, so the receiver took 42.9 pJ/bit. That is above the 32 pJ/bit the
       specification allows the lane alone, and 2.5 times the 17 pJ/bit of a published 5x blind
       oversampler in 0.18 um. A flip-flop's clock pin takes about 41 fJ a cycle in the tt
       Liberty, about 5 uW at 125 MHz before its share of the tree. dsw held about 1,060
       flip-flops, 1,008 of them in the three registers between its pair, quad and group
       tables. The calibration status bus, offset_cal, the error counts and a disabled
       prbs_check clocked every cycle in run.
     - high
     - dsw as the specification describes it: every slot's decision for every start phase at
       once, then a serial chain of one select a pair of slots, with one 18-bit register,
       early_q, that composes the carry into pair 2 a cycle ahead. dsw went from 1,052 to 142
       flip-flops and the packer from 53 to 36. Keeping the pair, quad and group composition
       without its registers gave -5.62 ns in the unsized estimate. Integrated clock gates
       now stop what idles in run: offset_cal, the calibration status bus, the error counts
       (which cross only for a read, with pready held meanwhile), prbs_check while disabled,
       regs' write registers, and the fll's search state, its rail product and its window
       results. A new locked row, logic_energy, bounds the logic at 10 pJ/bit at tt.
     - The flow bench's row logic_energy in CI, with the power by block and domain, the
       flip-flops by block and the gates held off in the PRBS run. In the clean-clone CI run of commit e5ad680
       the logic drew 18.73 mW, 18.73 pJ/bit against 10, with dsw at 7.73 mW and the clock
       trees at 5.41 mW, so the receiver takes 28.1 pJ/bit. The row stays open until it is
       met, its attempts under logic_energy in ``signoff/pending``. The attribution through a
       gate is tested in
       ``tests/test_power.py``. The logic bench's cases counts_after_clock_held_off,
       calibration_after_long_run, registers_after_clock_held_off and
       error_counts_after_clocks_held_off run each gated block after its clock has been held
       off, and the acquisition cases count no search clock edge in 40 us of tracking. Undone
       (search_gate), the search clock gave 5,000 edges there.
   * - 27
     - word, valid and clk_word ran on through a lost lock's band and fine search and the
       recalibration after it. At ss the search measures bands near 595 MHz, where clk_word
       runs near 149 MHz against the 125 MHz it is timed for, and cal_en then opens the CTLE's
       first stage for up to 50 us while the samplers decide on their own offsets. valid stayed
       high, so about 250 us of words looked good to the receiving logic. STATUS showed the
       search only over APB. An override's release did the same.
     - high
     - Bring-up's valid_enable, a ref_clk register high only while bring-up is in run with the
       loop locked, or in run under a code override, reaches clk_word through two flip-flops
       and gates the data path's valid. A lost lock or a release takes bring-up out of run, and
       no word is valid until run again. The port tables say so. The words of the four tracking
       windows before a loss is declared are still flagged.
     - ``test_lane.no_valid_word_until_run_again``: the ring 3 % slow after lock, back in run
       409 us later, 0 valid of 34,850 words out of run and 7,874 valid in run, then 0 PRBS
       errors. ``test_lane.override_holds_loop``, extended: 0 valid of 35,071 words from the
       release until run. Undone (valid_gate), 17,429 and 17,539 words out of run were valid,
       and both cases fail. RTL in Icarus on the stand-in tt ring curve.
   * - 28
     - Lock was lost on a supply step inside the range. At ss the ring moves 103.6 ppm/mV, so
       1.71 to 1.80 V moves it 9,324 ppm, 38 counts at N = 4096, against a threshold of 32
       counts, while the window rule carries about 15,000 ppm. The loss came after about
       131 us, and the search and recalibration that followed cost about 280 us, on top of the
       words of row 27.
     - medium
     - The threshold is the window rule's tolerance less a margin of 3,000 ppm: 12,000 ppm, 49
       counts, in the RTL and in the loop's model. Loss still needs four tracking windows
       running.
     - ``test_fll.model_matches_rtl_through_supply_step``: counts of 14, 37, 36, 35, 34 and 33
       after the step, lock kept, 20 windows identical in RTL and model. The lost-lock cases
       still lose a ring 3 % slow (123 counts): ``model_matches_rtl_through_lost_lock`` searches
       again 151 us after the change, inside the 164 us of five windows, and
       ``lost_lock_on_slow_ring`` is back in run 282 us after the loss. ``tests/test_fll.py``
       holds the model to steps of 38 counts (kept) and 55 (lost), and the threshold below the
       window rule. Undone (loss_threshold), the supply step loses lock and the first case
       fails.
   * - 29
     - The dividers' asynchronous set raised clk_half and clk_word mid-cycle when en fell (10
       and 20 ps after the reset in an Icarus run), while slow_rst cleared word and valid
       through its own tree, so the receiving logic could see an early clk_word edge with
       valid and word changing.
     - low
     - The count and the dividers take no reset. Under count_hold the count runs on to 00 and
       parks there with clk_word low, so every divided clock edge comes at a normal count step.
       count_hold is released the edge after the count is parked, and slow_rst a cycle later.
       On a stop or restart bring-up drops valid at once and en 32 ns later, so valid is low
       in clk_word before en's fall resets the data path.
     - The reset test prints clk_word_high_ns and clk_word_low_ns around en's fall in the
       whole IP, and reset_sweep_high_ns and reset_sweep_low_ns for rx_digital_path with its
       reset asserted at 16 phases across a word, and fails below 4 ns. Repaired RTL: 4.0 ns
       in all four. RTL before: 3.0 ns low at en's fall and 0.0 ns in the sweep. The lane case
       ``divided_clocks_at_enable_edges`` lets en fall in each quarter of a word: every clk_word
       pulse is 4.0 ns, and slow_rst falls once after each rise. Undone, divider_set gives a
       2.0 ns clk_word pulse there, and stop_order leaves valid high at the last clk_word edge
       before en falls (``enable_dropped_mid_word``).
   * - 30
     - ring_dac's schematic is written by a Python program, ``python3 -m rx.ring_dac_sch``,
       which holds the reasons for the sizes. Every other leaf is drawn in xschem with its
       reasons beside the devices, and a leaf written by a program is read by nobody who
       changes it.
     - medium
     - ring_dac drawn in xschem, its repeated units a symbol of their own instanced in arrays,
       the reasons beside the devices, and the program removed.
     - ring_dac is drawn in xschem with the reasons beside its devices, its units a cell of their
       own (ring_dac_unit) instanced with a multiplier and each further steering pair another
       (ring_dac_steer), and the program is removed. Every unit's sizes differ, so the units are
       instanced one by one with parameters rather than as arrays. Netgen matches the drawn and
       the written netlists with the segments' switches taken out of both, and the segments'
       decode is factored (README, section "ring_dac drawn by hand"). The ring bench at tt
       gives the same range, gap, 500 MHz code, spacing, supply sensitivity and DAC current to
       their digits. The mismatch-sampled fine step and the code-step excursions moved ("The
       clock", section Drawing by hand). ``tests/test_ring.py`` decodes every code through the
       flattened netlist against the model's band ladder.
   * - 31
     - The datasheet's tolerance curves and the table of the schematic against the drawn ring
       come from the design before ring_dac's rework, which changed the ring's curve and its
       start, and were not rerun. The steps of ``make tolerance`` run on 0a32699 gave a
       frequency-offset tolerance at ff of -15,000 to +20,000 ppm against the datasheet's
       +22,500, and sinusoidal jitter at the first error of 0.81 and 0.259 UI pp at 10 and
       100 MHz at ff against 0.88 and 0.30, and 0.50 against 0.56 UI pp at 10 MHz at ss.
     - medium
     - ``make tolerance`` on the current design, each figure naming its run.
     - ``make tolerance``'s steps ran on commit e9c9313, ring_dac drawn by hand, outside CI, and
       every curve, plot and table of the datasheet's Curves section names that run or the
       release run of the same commit. The schematic against drawn ring table in "Benches" was
       run again on the same drawing. At ff the frequency-offset range is now -20,000 to
       +20,000 ppm, and the jitter at the first error 0.88 and 0.30 UI pp at 10 and 100 MHz.
   * - 32
     - powerdown_current read the termination charging the bench's coupling capacitors. The
       divider's top (R3, about 8.42 kohm at tt) stayed on vdd in pd and charged each lane's two
       100 nF couplings from vcm's run value toward vdd, 60.6 uA a lane with a time constant of
       1.7 ms, which the bench's settled test could not see. At ff about 145 uA of 339.7 came
       from R3 and the rest was not traced.
     - high
     - Open the divider at both ends in pd and read the pd current from a settled state with a
       probe on each block.
     - rx_term opens its divider at both ends, and a keeper at the divider's ratio (1.0 uA a lane
       at tt) holds vcm. The powerdown bench reads the IP at its operating point in pd, latches
       held in real states, with each block on its own probe: 2.09, 3.55 and 2.50 uA at tt, ss
       and ff, no block above 1.23 uA at ff (``signoff sim signoff/rx.toml powerdown`` at each
       corner, schematic, outside CI). Its tests are in ``tests/test_powerdown.py``. With the
       top switch undone in the netlist, the powerdown bench still reads 2.86 uA at tt, because
       an operating point leaves the couplings charged, and ``make wake`` at tt stops on a time
       step too small rather than on its 20 mV figure. No check yet fails on the figure when the
       fix is undone.
   * - 33
     - A warm wake-up reached run with the CTLE's input common mode near vdd. After a long pd the
       pads rested at vdd, and vcm returned through about 6.0 kohm into 200 nF (1.21 ms), so at
       the warm run point (43.1 us) it was near 1.78 V against 1.29 V in run.
     - medium
     - Hold vcm on the couplings through pd, or have bring-up wait for it.
     - The keeper holds vcm within 0.8 to 3.2 mV of its run value in pd at every corner. At the
       end of the 10 us bias wait the common mode is 0.74 mV from run at tt and 3.07 mV at ss,
       limit 20 mV, from a transient of the front end from its pd state (``make wake``,
       schematic, outside CI, tests in ``tests/test_wake.py``). Bring-up needs no longer wait.
   * - 36
     - CI could not finish on a two-core machine. The clean clone of commit bb2e052 under
       ``taskset -c 0,1`` took 2 hours 5 minutes (7,503 s in ``make check``, 240.8 CPU
       minutes): the spec benches 6,583 s, the flow started 54 minutes in and took 55 wall
       minutes (detailed route 85 CPU minutes from 12,257 violations in its first pass), and the
       faults 673 s after everything. The powerdown bench spent about 1,000 CPU-s a corner on
       transients whose figure an operating point gives.
     - high
     - A clean-clone run restricted to two cores in at most 100 minutes, recorded with its CPU
       sum, the flow's CPU cut by its own settings, and every bench trimmed to what its rows
       read.
     - The powerdown bench reads operating points (37 to 51 CPU-s a corner), global route holds
       back more of met1 and met2 so that the flow takes 64.1 CPU minutes on two threads against
       100.7, and the ring and model benches run one ngspice at a time on two cores. signoff
       starts the flow after the corner benches whatever the configuration's order (flow_start
       in ``signoff/pending``). The two-core clean-clone run of commit 0c01497 took 101.0
       minutes and 191.0 CPU minutes, and that of commit 65bb680 81.1 minutes and 156.3 CPU
       minutes ("Continuous integration and releases", section Last run).
   * - 37
     - The bias's switch above its diode starved iref at ss, 1.71 V, -40 °C, where a mirror on
       the supply gave 12.5 uA and the ring 437 MHz.
     - high
     - The switch sits in M1's source.
     - Rows reference_current and cold_slow_*, fed by a pfet mirror.
   * - 38
     - valid rose 24 ns after cal_en fell, so the first valid words held calibration decisions
       (PRBS_ERRORS 661).
     - low
     - valid waits 1.128 us after cal_en falls.
     - ``test_lane.first_valid_words_after_calibration``, which fails undone (restart_wait).
