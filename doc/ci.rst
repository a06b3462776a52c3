Continuous integration and releases
===================================

``.ci/run`` checks the tools, installs the Python packages, makes ``$HOME/.xschem`` and calls
``make check``. At its end it prints the wall time and the CPU time of every process it waited
for.

signoff runs as many benches and corners at once as the machine has cores, in the order of
``signoff/rx.toml``, and the faults after every bench. The flow bench is listed first and runs on
every core the process may use. Each bench's CPU and time-out are in "Benches", section Costs and
time-outs.

Last run
--------

The last clean-clone run with an empty HOME, of commit 87cf3b3 (ring_dac drawn by hand) with
shared/ beside the clone on 8 cores, took 2746 s of wall time and 257.8 CPU minutes and exited
0. The unit tests passed (859 passed, 2 listed misses). ``signoff run signoff/rx.toml`` ended in
SIGNOFF OPEN with 27 of 29 rows met, only logic_energy and powerdown_current failing, both in
``signoff/pending``, and its three planted faults caught (357 s). ``signoff run
signoff/ring.toml`` ended in SIGNOFF PASS. 257.8 CPU minutes is still over the 200 aimed at, so
ci_cpu stays open.

The run before it:

The last clean-clone run with an empty HOME, of commit bcfa54c with shared/ beside the clone on
8 cores, took 3966 s of wall time and 345.2 CPU minutes and exited 0. Two ``make lanes`` runs of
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
