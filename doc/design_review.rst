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
     - ``tests/test_window.py`` holds the sequential model and the RTL to the row, with the lone
       bit 2.8 samples wide after a run of four swept over a sample and every start phase at
       +-2000 ppm. The model rows ber_plus and ber_minus do not exist yet.
   * - 2
     - The rule samples 0.4 to 0.6 UI after the edge it saw. With 0.65 UI of eye at ss, phase
       error and 0.03 UI rms jitter on both edges, hundreds of errors in 10^6 bits are expected.
     - high
     - Eye budget of 0.80 UI at every corner, so the CTLE leaves at most 0.20 UI of crossing
       spread. The limit of 0.55 UI at ss is unchanged.
     - The lane prints ``eye_width_ui`` at every corner (row eye_width_slow at ss). The model's
       margin figure and ber rows are not built yet.
   * - 3
     - An 8-bit fine code of 300 ppm spans only 1.28 band steps, so with fine held at mid-code
       during the band search 500 MHz can fall outside fine's reach.
     - high
     - Fine is 9 bits, mean step 270 ppm, band spacing at most 5.5 %, band search at fine 256.
     - The lane's code search uses these codes at each corner. Logic bench cases and the ring
       rows fine_step and tune_gap are not built yet.
   * - 4
     - At -2000 ppm a window at slot phase 4 that sees e1 only moves by 6 and skips the next
       slot. A five-valued carry cannot say "no start", so the RTL repeats a bit.
     - medium
     - Six-valued carry between slots (phase 0 to 4, or no start), a 6:1 select a slot, slots
       composed in pairs.
     - ``tests/test_window.py``, RTL against the sequential model bit for bit at +-2000 ppm
       with jitter, and the slot-phase-4 case. flow_setup is not built yet.
   * - 5
     - Benches repeating characterisation and faults rerun at every corner filled 8 cores for
       about 28 minutes before any build.
     - medium
     - The model bench characterises only what the model reads. Mismatch runs only in the
       sampler bench. Benches still share no results.
     - CI wall time is recorded in the README.
   * - 6
     - Twenty clock buffers at about 90 uA each add about 3 mW. The lock error after tracking is
       up to 490 ppm, not 450 ppm.
     - low
     - Clock buffer budget 4 pJ/bit, lane total 15 pJ/bit, lock error budget +-490 ppm.
     - Row energy at tt from the lane. The acquisition row is not built yet.

Second review
-------------

Three more cases were found by reading the plan and the specification. Nothing was simulated
for them. Each holds for the plan as written.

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
     - The lane's code search already picks the band nearest 500 MHz. The fll, its drift
       sizing and the model's ramp are not built yet (``fll`` in ``signoff/pending``).
   * - 8
     - The fine-step row is judged on a perfectly matched DAC. In a binary-weighted 9-bit DAC
       the carry from 255 to 256 has a step sigma of about 22.6 unit sigmas, so with 2 % unit
       mismatch about one die in seven exceeds 400 ppm at that code alone.
     - medium
     - The ring bench adds fixed-seed mismatch samples of ring_dac by operating point around
       the major carries of each band and reports the worst step as fine_step.
     - Not built yet (``ring_bench`` and row fine_step in ``signoff/pending``).
   * - 9
     - Bring-up has no defined response to a calibration that finishes with a sampler out of
       trim range. The search ends at a rail and sets cal_fail, the 50 us time-out never fires,
       and the lane would enter run with a misplaced sampler.
     - medium
     - offset_cal always signals done. Any cal_fail bit then sends bring-up to its error state,
       with cal_fail[9:0] readable in regs. The logic bench runs that case.
     - Not built yet (``offset_cal`` and ``bringup`` in ``signoff/pending``).
