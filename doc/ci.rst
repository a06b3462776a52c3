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

The last clean-clone run, of commit 65bb680, ran under ``taskset -c 0,1`` so that it had two
cores, with an empty HOME and shared/ beside the clone, on an 8-core machine where a ``make
lanes`` of ours ran on four other cores. It took 4,868 s of wall time (81.1 minutes) and 156.3
CPU minutes and exited 0, inside the 100 minutes we aim at on two cores. The unit tests passed
(905 passed, 2 listed misses). ``signoff run signoff/rx.toml`` ended in SIGNOFF OPEN with 33 of
35 rows met, only logic_energy and supply_sensitivity failing, both in ``signoff/pending``, and
its three planted faults caught (596 s). ``signoff run signoff/ring.toml`` ended in SIGNOFF PASS
with its layout fault caught. Every figure but the lanes bench's repeated the run of commit
578e544 to the printed digit.

The minutes below are counted from the start of ``.ci/run``.

- The corner benches ran from 1 to 36 minutes. The lanes bench at tt took 665 CPU-s of transient
  now that its operating point converges.
- The flow started 36 minutes in and took 31.6 wall minutes and 54.8 CPU minutes on two threads.
  Its rows hold: setup slack +0.112 ns at ss_100C_1v60 and +0.652 ns at ff_n40C_1v95, hold
  +0.076 ns, top-code slack +0.070 ns and no routing violation.
- The rx faults ran from 68 to 78 minutes, and ``signoff/ring.toml`` to 81 minutes.

The run before, of commit 578e544, took 4,858 s and 154.3 CPU minutes on two cores, with the
flow from 41 minutes in. Its lanes bench started from ngspice's transient op ("Design failures",
section Reference input), which the lane benches now refuse.

Earlier runs
------------

The clean-clone run of commit 0c01497 ran under ``taskset -c 6,7`` so that it had two
cores, with an empty HOME and shared/ beside the clone, on an 8-core machine whose other cores
were idle. It took 6,058 s of wall time (101.0 minutes) and 191.0 CPU minutes and exited
0. That is 1 minute over the 100 we aim at on two cores, so ci_cpu stayed open. The unit tests passed (890 passed, 2 listed misses). ``signoff run signoff/rx.toml`` ended
in SIGNOFF OPEN with 28 of 30 rows met, only logic_energy and supply_sensitivity failing, both in
``signoff/pending``, and its three planted faults caught (755 s). ``signoff run
signoff/ring.toml`` ended in SIGNOFF PASS with its layout fault caught.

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
