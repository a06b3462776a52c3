The logic
=========

rx_digital holds all of the receiver's logic for two lanes on one ring. It has two data paths
(deser, dsw, packer), two offset calibrations and two PRBS checkers on one frequency loop (fll),
one bring-up and one APB-lite register block. Lane a's path owns the divider. Lane b's path
(follower_path) runs on lane a's clk_half and clk_word and on deser's load enables, so both lanes
deliver on clk_word. Lane b's retimer moves on its own clock buffer of the same ring phase.

The ports of rx_digital, its registers, the acquisition times and the clock gates are in the
datasheet, sections Ports of rx_digital, Registers and Operation. Its figures are in the
datasheet, section Specification, subsections Logic and Energy.

Bring-up
--------

After enable, bring-up raises bias_en, waits 10 us, releases the ring with en and starts the
loop. The loop searches the band nearest 500 MHz with fine at mid-code, then fine by binary
search, and then tracks by single fine steps. Calibration then opens both lanes' CTLE first
stages (cal_en) and searches every sampler's trim in both lanes at once, on the majority of 16
decisions. A loop time-out, a calibration time-out or any sampler whose search ends at a rail
stops bring-up in its error state, whose cause and cal_fail flags STATUS reports.

The acquisition table in the datasheet, section Operation, is from the RTL in the logic bench on
a stand-in ring curve, before the fll's decision moved four ref_clk cycles after each window's
end. On the same curves the loop's model now locks 0.42 us later (278.944 against 278.528 us
from enable to the lock window's end). The model's acquisition figure counts until the ring stays
within 600 ppm, which comes earlier than the lock flag.

Run
---

In run the loop keeps tracking, and three things send it back to its search.

- Lost lock. Four tracking windows running whose count is 49 or more off (about 12,000 ppm)
  clear locked and set the sticky lost_lock bit in STATUS, and the loop starts its band search
  at once. Bring-up goes back to its loop state with the 600 us time-out, then calibrates again
  and returns to run. lost_lock clears when bring-up starts again from idle. The threshold is
  the window rule's tolerance of about 15,000 ppm less a margin of 3,000 ppm. A supply step
  from 1.71 to 1.80 V at ss moves the ring about 14,900 ppm at its 165.5 ppm/mV (61 counts) and
  loses lock, as does a ring 3 % slow (123 counts). The threshold holds for supply steps of up
  to about 70 mV at ss. The logic bench holds lock through a step of the ring by 9,324 ppm (38
  counts).
- A code override. While band or fine override is set the loop decides nothing, its codes hold
  and locked reads 0. Bring-up takes the override's codes as the loop's result, so it goes on
  to calibration and run, or stays in run. When the override is released the loop searches
  again from band 8, and bring-up goes through its loop state and calibration as after a lost
  lock.
- enable written low or a restart. With the ring running, bring-up drops valid at once and en
  four ref_clk cycles (32 ns) later, so valid has fallen in clk_word before en's fall resets the
  data path. Every clk_r and clk_word register is then held in reset while en is low, and
  clk_word parks low.

valid marks only words that the receiving logic may take. Bring-up's valid_enable, a ref_clk
register, is high while bring-up is in run with the loop locked, or in run under a code
override, whose codes the lane then runs on. rx_digital synchronises it into clk_word and gates
the data path's valid with it, and prbs_check counts on the gated valid. A lost lock takes
bring-up out of run at the next ref_clk edge, and valid falls at the second clk_word edge after
that, so no word of the search or of the recalibration is flagged. After an override's release
no word is valid until run again. The words of the four tracking windows before a loss is
declared are still flagged valid.

After a calibration bring-up also holds valid_enable low for 141 ref_clk cycles (1.128 us) from
cal_en's fall. Words in the data path still carry the samplers' decisions on their own offsets
until the CTLE's first stage has started again and the path has filled with samples taken after
that. The wait allows 1 us for the CTLE, as bring-up does before calibration, and 128 ns for
the path's 60 ns. The datasheet, section Operation, gives the CTLE's restart at each corner.

A change of the synchronised prbs_select restarts the PRBS checker and clears its count, so
enable and select written together count no error on a clean stream.

Power-down
----------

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

Clock gates and crossings
-------------------------

What idles in run is clocked through integrated clock gates (``clock_gate``, the library's
sky130_fd_sc_hd__dlclkp_1). The datasheet, section Operating modes, lists each gate, its clock,
when it is on and the flip-flops behind it. The counts of the first seven gates are from the
synthesis run of the gating change, those of the fll's three from its RTL.

- The error-count gates now sit in front of the 64 bits of both lanes' four counts. They open on
  a read of any error count and close when the counts have arrived.
- u_window_gate clocks the window's results (snapshot, count, low_half, high_sampled, measured,
  error, error_size and slow). The Gray synchroniser stays on ref_clk, so a snapshot always takes
  a settled count.
- offset_cal takes cal_en through a synchroniser of its own, and bring-up raises cal_en 1 us
  before cal_start, so calibration runs cycle for cycle as before.
- prbs_check's gate opens on the edge after the synchronised enable, so the first word after an
  enable goes unchecked.
- prdata and pslverr, and the synchronisers of cal_start, cal_en and the PRBS controls, still
  clock every cycle.

The loop's Gray count reaches ref_clk through two flip-flops. Calibration start, cal_en,
valid_enable and the PRBS controls reach clk_word through two flip-flops each. The calibration
result with the trims reaches ref_clk by handshake during calibration, and the error counts when
any is read. The trims and their readback hold through pd, and read mid-code 32 after a reset, a
stop or a restart until calibration has run.

Window rule
-----------

dsw works out every slot's decision for every start phase at once and composes the slots in
pairs. A serial chain with no register in it passes the one-hot carry (phase 0 to 4, or none)
from pair to pair, one 6:1 AND-OR select a pair. One register serves the slow corner. early_q,
18 bits, holds for each carry into slot 0 the carry into pair 2, composed from slots 0 to 3 a
cycle ahead from the group at dsw's input. The loop from carry_q back to itself then passes three
selects, and pairs 0 and 1 chain from carry_q only to pick their results. Pair 3 reads four
samples of the next group, so it cannot be worked out early.

The carry check reads carry_q beside the chain. An illegal or unknown carry, or a group after one
that was not valid, gives no bits and restarts at phase 0 of slot 0. The pack is one stage, from
results_q to dsw's registered outputs, and checks each slot on its own, so a slot with a count of
3 or an unknown count is empty and no bit past a slot's count is kept.

================================== ===== ================================================
Register                           Bits  Purpose
================================== ===== ================================================
current, current_valid,            42    the group under decision and slot 0's previous
last_before                              sample
early_q                            18    the carry into pair 2, a cycle ahead
carry_q                            6     the loop
results_q, results_valid           49    the slots' results, packed in the next stage
bits, count, errors, valid         27    dsw's outputs to the packer
================================== ===== ================================================

dsw holds 142 flip-flops (1,052 when it joined its tables in pairs, quads and the group) and
takes three clk_word stages where it took seven, so the data path's latency is about 7.5
clk_word cycles (60 ns), counted from its stages. The packer holds 15 bits and a 4-bit fill, 36
flip-flops where it had 53.

The unsized estimate (``make estimate``, Yosys's default map, ss_100C_1v60, 8 ns) does not close
on a chain. It gives -3.57 ns, and -3.51 ns on the loop, because its unsized cells put 2 to 5 ns
on single nets of high fanout, and 17,699 um2 of cells in dsw (55,865 before). A sized run outside
CI, from a script not kept in the repository, gave +0.82 ns for dsw alone and +0.71 to +0.79 ns
with the packer and the window error count at three placement densities. That run used the
flow's ABC speed script and don't-use cells, placed and repaired by OpenROAD, at ss_100C_1v60
with a 5 % derate, no clock tree and no routing. The routed figures are the flow bench's, below.

Deserialiser and resets
-----------------------

deser takes two sample words on clk_r into a 20-bit pair, two pairs on clk_half (clk_r / 2) into
a 40-bit quad, and hands the quad to clk_word. Each wider register loads one fast cycle before
its slow clock rises and holds for the slow clock's whole cycle, so that clk_half's tree may
arrive up to 2 ns after clk_r's and clk_word's up to 4 ns after clk_half's. clk_half and clk_word
are registers on clk_r decoded, with both loads, from one count of four, so no load can fall out
of step with the clocks. Only the first step runs at 500 MHz, in 39 flip-flops after synthesis.

The data path's reset is asserted while en is low and released through a two-flop synchroniser
on clk_r, reset_sync then count_hold, once the ring runs. The count and the dividers take no
reset. Under count_hold the count runs on along its sequence to 00 and parks there, clk_half high
and clk_word low, so every divided clock edge comes at a normal count step wherever in a word en
falls. count_hold is released the edge after the count has been held at 00, and slow_rst, which
holds every clk_half and clk_word register, a cycle later. That is two clk_r cycles after the
last divided clock edge and two before the first rise. slow_rst takes ``reset_sync ||
count_hold``, since count_hold has no reset pin and may still read low at the first edge after
the reset.

offset_cal votes on the latest sample word of each group. The fll decodes its Gray count in two
registered steps, takes the window's count in two halves and decides four ref_clk cycles after
the window's end, and the next window starts at the decision. prdata and pslverr are registered
at the end of the APB setup phase.

Through the flow
----------------

``flow/run.sh`` takes rx_digital through the stock OpenROAD flow on sky130hd (CORNERS slow and
fast, a 5 % derate early and late, a hold margin of 0.1 ns), on two threads when run by hand. The
flow bench, ``python3 -m rx.bench.flow``, runs it in CI on every core the process may use
(``NUM_CORES`` set to the count that nproc gives) and times the routed result one corner at a time
with the flow's SPEF. The datasheet, section Specification, subsection Logic, gives the routed
figures of the clean-clone CI run of commit 6a284b6. In that run the logic had 11,763 cells in
130,003 um2 at 46 % utilisation.

In that run the worst setup path at the slow corner is d into pair on clk_r, and the worst hold
path at the fast corner runs inside dsw on clk_word. At the top code the tightest are the count's
own loop (setup, slow corner) and the removal of the clk_word divider's set (fast corner).

The band search runs the ring to its top code, 650.9 MHz at ss and 759.3 MHz at ff on the
extracted ring, and the fll counts the word clock divided from it there. The flow bench times
clk_r again at 1.50 ns with the slow library (667 MHz, the ss top code with the supply at
1.89 V) and at 1.30 ns with the fast one. It times there deser's count and dividers, the data
path's reset stages, the fll's word count and Gray register and the first stage of its
synchroniser. The data path is not built for that clock and is not judged there.

Timed so on the first routed database, the divider missed by 0.30 ns ("Design failures", section
Logic through the flow). The count is now a Johnson count whose bits each take the other or its
inverse, held by count_hold, which has no reset pin, and the dividers take no reset at all. The
word count runs in two bytes with its carry registered a cycle ahead. The constraints state that
reset_sync and slow_rst never rise at a clock edge, since they are set together and each takes 0
or the stages before it. count_hold has no set and is timed both ways, into the count at the top
code too.

Before the flow's rows were first met, seven attempts at the slow corner were stopped at or after
global route and timed on global-routing parasitics. They gave -14.14 ns on the first run, then
-2.354, -1.420, -0.432, -0.293, -0.205 and +0.003 ns as the changes above went in.

Flow runs of the reworked logic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the reworked logic the flow bench ran four times outside CI, A to D, listed under
logic_energy in ``signoff/pending``, and then in the clean-clone CI run of commit e5ad680. There
the routed result had 9,653 cells and 1,251 flip-flops, a worst setup slack of +0.245 ns at
ss_100C_1v60 and +0.573 ns at ff_n40C_1v95, a worst hold slack of +0.115 ns and no
detailed-route violation, and the top code gave +0.064 ns at the slow corner. Run D had missed
the top code by 0.028 ns from count_hold, the smallest flip-flop driving six loads (0.86 ns from
clock to Q), which is now the library's dfxtp_4 in synthesis. Run B had missed by 0.219 ns
through an OR into slow_rst, which is now stored low-true behind a NOR. The flow took 68.7 CPU
minutes in 15.5 wall minutes on 8 threads.

The two-lane logic went through the flow bench in the clean-clone CI run of commit bcfa54c.

=========================================================== ===========================
Figure (routed, flow bench, CI run of commit bcfa54c)       Value
=========================================================== ===========================
cells and flip-flops                                        15,985 and 2,108
utilisation                                                 48 %
worst setup slack, ss_100C_1v60 and ff_n40C_1v95 (ns)       +0.144 and +0.650
worst hold slack (ns)                                       +0.109
detailed-route violations                                   0
worst slack at the ring's top code (ns)                     +0.053
flow CPU                                                    139.7 CPU minutes in 33.1 wall
                                                            minutes on 8 threads
=========================================================== ===========================

The routed logic is 551.9 um square, drawn by ``$PYTHON_EXE layout/plot.py --width 450`` from the
6_final.gds of the flow bench in the CI run of commit 6a284b6.

Power
~~~~~

The flow bench also reads the logic's power at tt. The datasheet, section Specification,
subsection Energy, gives the method and the breakdown. In the clean-clone CI run of commit
6a284b6 the one-lane logic drew 33.5 mW, 33.5 pJ/bit at 1 Gb/s, and after its rework 18.73 mW
(run of commit e5ad680). The two-lane logic draws 34.91 mW over 2 Gb/s, 17.46 pJ/bit
(clean-clone CI run of commit 578e544), so with the two-lane analog IP's 8.83 pJ/bit the receiver
takes 26.3 pJ/bit, and the logic misses the 10 pJ/bit of logic_energy. The word clock's domain takes 67 %, the two dsw 44 % (mostly their
logic) and the clock trees 28 %.

Repairs and their undo patches
------------------------------

The logic bench's cases for the repairs are in ``bench/logic/test_lane.py``,
``bench/logic/test_fll.py`` and ``bench/logic/test_prbs.py``. Each repair also has a patch in ``tests/undone`` that undoes it in a copy, and
``make undone`` runs the cases that the patch names there.

The first six patches made their cases fail when they were first run outside CI, with the
results below. On the current RTL the patches that no longer applied were made anew and five were
added. ``python3 -m rx.bench.undone NAME`` ran each of the eleven once outside CI, and
deser_count, deser_repair, divider_set and stop_order ran again after the last changes to the
data path's reset and to bring-up. Each failed its named cases. ``make undone`` itself, four at
once, was not run on this RTL. warm_check, the twelfth, came with the warm wake-up.
``python3 -m rx.bench.undone warm_check`` ran once outside CI on the two-lane RTL, and its named
cases failed. restart_wait, the thirteenth, came with the wait after calibration, and
``python3 -m rx.bench.undone restart_wait`` failed its named case once outside CI.

.. list-table::
   :header-rows: 1
   :widths: 16 30 54

   * - Patch
     - Undoes
     - Case and its result with the repair undone
   * - deser_count
     - one count for every load
     - deser_slip_realigns, PRBS errors 352 then 1,483 six us later (first run)
   * - reset_hold
     - resets held while en is low
     - enable_dropped_mid_word, data path out of reset with en low
   * - deser_repair
     - both of the above
     - deser_slip_then_restart, 1,304 PRBS errors in 375 words after a restart (first run)
   * - lost_lock
     - the lost-lock rule
     - lost_lock_on_slow_ring and model_matches_rtl_through_lost_lock, lock never lost, and
       the loop's model parts from the RTL
   * - override_hold
     - the loop's hold under an override, search state included
     - override_holds_loop, loop codes from band 12 fine 312 to band 15 fine 504 (first run)
   * - prbs_select
     - the checker's restart on select
     - select_one_word_late, 7 errors on a clean PRBS31 stream (first run)
   * - valid_gate
     - valid only in run with the loop locked or under an override
     - no_valid_word_until_run_again and override_holds_loop, 17,429 and 17,539 valid words
       out of run
   * - loss_threshold
     - the threshold of 49 counts, back to 32 in the RTL and the model
     - model_matches_rtl_through_supply_step, lock lost on the supply step
   * - divider_set
     - dividers without reset, the count parked at 00
     - divided_clocks_at_enable_edges, a clk_word pulse of 2.0 ns
   * - stop_order
     - en falling 32 ns after valid
     - enable_dropped_mid_word, valid high at the last clk_word edge before en falls
   * - search_gate
     - the fll's search-state clock gate
     - acquisition_tt, _ss and _ff and the nearest_band cases, 5,000 search clock edges in
       40 us of tracking
   * - restart_wait
     - valid's wait of 1.128 us after cal_en falls
     - first_valid_words_after_calibration, valid 25 and 32 ns after cal_en fell and 663 PRBS
       errors
