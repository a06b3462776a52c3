Continuous integration and releases
===================================

``.ci/run`` checks the tools, installs the Python packages, makes ``$HOME/.xschem`` and calls
``make check``. At its end it prints the wall time and the CPU time of every process it waited
for.

signoff runs as many bench runs at once as the process has cores. It takes them in the order of
the configuration's rows, the locked rows first, each row's corners in turn, and runs the faults
after every bench has finished. The flow's rows come last in the locked limits, so the flow starts
after every corner run of the lane, lanes, powerdown, ring, sampler and model benches has
started, wherever it stands in ``signoff/rx.toml``. No setting of ours moves it forward, and
``signoff/pending`` keeps this as flow_start. The flow runs on every core the process may use,
which on two cores is two threads. Each bench's CPU and time-out are in "Benches", section Costs
and time-outs.

CI must finish on a machine of two cores, so we judge it by a clean-clone run under ``taskset``
to two cores, which then report two cores to signoff and the flow.

Last run
--------

The last clean-clone run, of commit 0c01497, ran under ``taskset -c 6,7`` so that it had two
cores, with an empty HOME and shared/ beside the clone, on an 8-core machine whose other cores
were idle. It took 6,058 s of wall time (101.0 minutes) and 191.0 CPU minutes and exited
0. That is 1 minute over the 100 we aim at on two cores, so ci_cpu stays open in
``signoff/pending``. The unit tests passed (890 passed, 2 listed misses). ``signoff run signoff/rx.toml`` ended
in SIGNOFF OPEN with 28 of 30 rows met, only logic_energy and supply_sensitivity failing, both in
``signoff/pending``, and its three planted faults caught (755 s). ``signoff run
signoff/ring.toml`` ended in SIGNOFF PASS with its layout fault caught.

Where the two-core run's time went, from the run folders' times and each bench's own CPU
figure. The minutes are counted from the start of ``.ci/run``.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Step
     - Start (min)
     - End (min)
     - Wall (min)
     - CPU
   * - build and unit tests
     - 0
     - 1.0
     - 1.0
     -
   * - lane at tt and ss, side by side
     - 1.0
     - 10.3
     - 8.4 and 9.3
     - 357 and 311 s
   * - lane at ff
     - 9.4
     - 20.3
     - 10.9
     - 406 s
   * - lanes at tt
     - 10.3
     - 28.4
     - 18.1
     - 831 s of transient
   * - powerdown at tt, ss, ff
     - 20.4
     - 22.6
     - 0.6 to 0.9 each
     - 37, 44 and 51 s
   * - ring at tt, ss, ff
     - 22.6
     - 39.1
     - 7.7, 9.5 and 8.8
     - 461, 571 and 527 s
   * - sampler, 24 samples at tt
     - 38.0
     - 41.3
     - 0.2 a sample
     - 11 to 15 s a sample
   * - model at tt, ss, ff
     - 41.0
     - 49.1
     - 4.5, 4.4 and 3.5
     - 271, 263 and 208 s
   * - logic and reset
     - 45.7
     - 50.1
     - 4.4 and 0.1
     -
   * - flow, two threads
     - 49.1
     - 84.7
     - 35.5
     - 64.1 minutes
   * - the three planted faults
     - 84.7
     - 97.3
     - 12.6
     - the model at three corners, the logic bench and 24 sampler runs
   * - ``signoff run signoff/ring.toml``
     - 97.3
     - 101.0
     - 3.7
     -

The flow's steps in the same run (ORFS logs, CPU as user and system time):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Step
     - Wall
     - CPU (s)
   * - synthesis
     - 0:49
     - 49
   * - floorplan
     - 0:23
     - 26
   * - global placement
     - 0:58
     - 88
   * - resizing and detailed placement
     - 0:46
     - 55
   * - clock tree
     - 0:44
     - 62
   * - global route
     - 5:19
     - 574
   * - detailed route, antenna repair and its second route
     - 24:54
     - 2,916
   * - fill, GDS merge and final report
     - 0:46
     - 54
   * - the bench's timing, top-code and power steps
     - about 0:40
     -

The flow began 49 minutes in, after the last corner bench had started, and the faults waited
for it, so the flow and the faults set the tail. Detailed route's first pass found 6,405
violations against 12,257 in the run of commit bb2e052, and its CPU fell from 5,111 s to 2,916 s,
because global route now holds back more of met1 and met2 (``flow/global_route.tcl``). The
flow's CPU on two threads fell from 100.7 to 64.1 minutes with the same rows met: setup slack
+0.201 ns at ss_100C_1v60 (+0.144 before) and +0.641 ns at ff_n40C_1v95, hold +0.214 and
+0.106 ns, top-code slack +0.059 ns and no routing violation. The flow's settings tried are in
"Benches", section Flow settings.

Against the two-core run of commit bb2e052 (7,503 s in ``make check``, 240.8 CPU minutes): the
powerdown bench's transients gave way to operating points (about 1,000 CPU-s a corner to 37 to
51 s), and the ring and model benches run one ngspice at a time on two cores (the ring at tt
461 s against 554 s with three at once beside the model bench).

Earlier runs
------------

The clean-clone run with an empty HOME of commit 87cf3b3 (ring_dac drawn by hand), with
shared/ beside the clone on 8 cores, took 2746 s of wall time and 257.8 CPU minutes and exited
0. The unit tests passed (859 passed, 2 listed misses). ``signoff run signoff/rx.toml`` ended in
SIGNOFF OPEN with 27 of 29 rows met, only logic_energy and powerdown_current failing, both in
``signoff/pending``, and its three planted faults caught (357 s). ``signoff run
signoff/ring.toml`` ended in SIGNOFF PASS. 257.8 CPU minutes is still over the 200 aimed at, so
ci_cpu stays open.

The run before it, of commit bcfa54c with an empty HOME and shared/ beside the clone on 8
cores, took 3966 s of wall time and 345.2 CPU minutes and exited 0. Two ``make lanes`` runs of
ours ran beside it for its first 50 minutes, so its wall time is longer than an idle machine's.

- The unit tests passed (856 passed, 2 listed misses).
- ``signoff run signoff/rx.toml`` ended in SIGNOFF OPEN. 27 of 29 rows met, and the two that
  fail are in ``signoff/pending``, logic_energy at 17.26 pJ/bit and powerdown_current at 73.2 to
  143.5 uA. Its three planted faults were caught (475 s).
- ``signoff run signoff/ring.toml`` ended in SIGNOFF PASS, its layout fault caught.

The run before, of commit e5ad680 with one lane, took 1559 s and 142.6 CPU minutes. The second
lane more than doubled the sum, through the two-lane flow, the lanes bench, the powerdown bench
at three corners, lane b's clock buffers in every ring and lane transient, and a busier machine.

345.2 CPU minutes is well over the 200 that let a two-core machine finish inside CI's 120
minutes, and this is open as ci_cpu in ``signoff/pending``. The flow alone is 140 of it.

Release history
---------------

``signoff run signoff/rx.toml --release`` ran once, on a clean clone of the tree before the
logic's timing changes and the flow's attempts A to E. It ended in SIGNOFF FAIL (exit 1) with
19 of 23 spec rows met, the four flow rows failing with no flow bench, and the three planted
faults caught (734 s). What blocked a release then was the logic's routed timing. It was not run
again on this tree, and it was not run on the reworked logic.

The four flow rows are now met by the flow bench in CI. signoff's release bars allow no open
item, and ``signoff/pending`` still holds the following.

- design budgets that lie inside the specification's limits and block no row (fll_drift,
  ring_midband, fine_reach, the crossed-corner rows and others)
- the CPU of the lane (lane_cpu)
- the logic's energy (logic_energy)
- the rows and parts not built yet (the second lane, power-down and the drawn sampling path)
