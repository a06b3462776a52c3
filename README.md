# rx: 1 Gb/s blind 5x oversampling receiver

rx is receiver IP for two 1 Gb/s NRZ lanes between chips on one board, built in SKY130 for 1.8 V
+-5 % and -40 to 125 °C. It takes a lossy differential trace at each lane's pads and delivers
each lane's 16-bit words with a valid flag at 125 MHz. The receiver never locks a clock to the
data. A free-running ring at 500 MHz gives ten phases 200 ps apart, ten StrongARM samplers take
five samples in every UI, and the logic picks one sample a bit with the dynamic sampling window
method ("The Design and Simulation of Single-bit-data Blind Oversampling Data-recovery Circuit
for USB2.0 Interface", section 3 and table 1). Each window of five samples yields zero, one or
two bits, so the lane needs no lock time and no add/drop FIFO. A frequency loop holds the ring
at 500 MHz against a 125 MHz reference, and bring-up trains the loop and the samplers' offset
trims by itself. One ring, its DAC and its loop clock both lanes.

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

Unless a row says otherwise, the figures come from the clean-clone CI run of commit 578e544 on
two cores, `taskset -c 0,1 bash .ci/run` with an empty HOME and shared/ beside the clone, which
ran every bench at each corner and the three planted faults in 4,858 s of wall time and 154.3
CPU minutes. The run of commit 65bb680 repeated them to the printed digit in 4,868 s and 156.3
CPU minutes, with the lanes bench's operating point converged. Every transistor bench feeds iref
from a pfet mirror on the IP's own supply. It ended in SIGNOFF OPEN, with only logic_energy and supply_sensitivity failing,
both in `signoff/pending`, and `signoff/ring.toml` in SIGNOFF PASS. Three figures in a row are
tt, ss and ff. The datasheet ("rx: 1 Gb/s blind oversampling receiver") gives every row with
its method, and the tolerance curves.

| Figure | Bench and source | Result | Limit |
|---|---|---|---|
| PRBS7 errors at +1000 ppm, 127 bits | lane, transistors | 0, 0, 0 | 0 |
| eye width at the sampler inputs (UI) | lane, transistors | 0.912, 0.841, 0.957 | at least 0.55 at ss |
| lane energy (pJ/bit) | lane, transistors | 10.12, 8.79, 11.88 | at most 32 at tt (stretch 18) |
| errors, two lanes on one ring | lanes, transistors | 0 at tt (ss and ff give no figure, `lanes_corners`) | 0 at tt |
| analog IP's energy over both lanes' bits (pJ/bit) | lanes, transistors (CI run of commit 65bb680) | 8.83 at tt | |
| supply current in power-down (uA) | powerdown, transistors, operating point | 2.08, 3.55, 2.50 | at most 10 |
| CTLE input common mode from its run value at the end of the bias wait after pd (mV) | wake, transistors, front end (`make wake` on commit 578e544, outside CI) | 0.74 at tt, 3.10 at ss | at most 20 |
| warm wake-up, pd falling to run (us) | logic, RTL, stand-in ring | 43.1 | budget 60 |
| ring frequency over all codes (MHz) | ring, extracted | 328.7 to 686.8, 327.3 to 622.1, 337.3 to 757.1 | at most 450 and at least 550 |
| phase spacing at 500 MHz (ps) | ring, extracted | 198.5 to 203.5, 198.5 to 203.7, 198.9 to 202.9 | 175 to 225 |
| largest fine step, worst of 8 mismatch samples (ppm) | ring, extracted | 280, 231, 329 | at most 400 |
| largest excursion through a code change (ppm) | ring, extracted | 2387, 1771, 3408 | at most 5000 (budget 1000) |
| ring's supply sensitivity at its 500 MHz code (ppm/mV) | ring, extracted | 41.1, 165.5, 45.6 | at most 100 (missed at ss) |
| drawn ring's largest spacing deviation from 200 ps (ps) | spacing, extracted | 3.71, 3.85, 2.97 | at most 25 |
| current into iref from the user's mirror, least of four crossings of supply and temperature (uA) | reference, schematic bias | 19.906, 19.898, 19.914 | at least 19.8 |
| ring at ss, 1.71 V, -40 °C: top code (MHz), spacing at 500 MHz (ps) | reference_ring, extracted | 606.9, 196.6 to 204.0 | at least 550, 175 to 225 |
| residual sampler offset after trim, 24 samples at tt (mV) | sampler, schematic | 1.875 to 6.625 | at most 12 |
| acquisition from cold (us) | model | 124.9, 157.7, 157.7 | at most 500 |
| errors at +2000 and -2000 ppm in 1,000,060 bits | model | 0 at every corner | 0 |
| logic bench failures, 53 cocotb tests | logic, RTL | 0 | 0 |
| worst setup slack, routed (ns) | flow | +0.112 at ss_100C_1v60, +0.652 at ff_n40C_1v95 | at least 0 |
| logic's energy over both lanes' 2 Gb/s (pJ/bit) | flow, routed | 17.46 at tt | at most 10 (missed) |
| receiver's energy, analog IP and logic (pJ/bit) | lanes and flow | 26.3 at tt | |

127 bits a lane and 10^6 bits of the model prove no low error rate.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, with ngspice,
xschem, Magic, Netgen, KLayout, Icarus Verilog, Verilator, Yosys, OpenSTA and the SKY130 kit
under `$PDK_ROOT`. `signoff` is the project's sign-off tool, and only a run whose last line is
`SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is
on the list of open items in `signoff/pending`, which CI prints.

Python packages are in `requirements.txt` (numpy, scipy, matplotlib, pytest, cocotb). Every make
target that runs Python installs them first.

## Running it

Two commands set up and run the receiver.

```
make lane     # the transistor lane at tt
make check    # unit tests and the whole sign-off, as CI runs it
```

## Commands

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, netlists the leaves and runs the lane bench at tt through `signoff sim signoff/rx.toml lane --corner tt` |
| `make check` | installs the Python packages, builds everything from source, runs the unit tests, `signoff run signoff/rx.toml` and `signoff run signoff/ring.toml`. `.ci/run` calls it |
| `make netlist` | netlists every xschem leaf into `build/netlist/` |
| `make layout` | draws the ring in Magic into `build/layout/ring.gds` |
| `make extract` | extracts the drawn ring into `build/extracted/ring.spice` (`signoff extract`), which the benches then use outside signoff |
| `make rtl` | lints the RTL in Verilator and compiles both tops in Icarus |
| `make test` | the unit tests alone (`pytest tests`) |
| `make flow` | the flow bench outside signoff (`python3 -m rx.bench.flow`) |
| `make wake` | one lane's front end waking from power-down at tt and ss, its CTLE input common mode at the end of the bias wait, into `build/wake/` |
| `make plots` | channel loss, lane eye, ring codes, training and ring layout plots |

The long runs outside CI and the single-bench commands are in doc/benches.rst, section Commands.

## Ports

rx_lane2 is the two-lane analog IP. It holds one rx_clock (bias, ring_dac, ring and their port
wires) and two rx_datapath (rx_term, ctle, twenty clock buffers, ten samplers, the retimer and
their wires). rx_lane is lane a of it alone, with lane b's twenty clock buffers held off on the
ring, so that the ring runs on the load it has in rx_lane2 and the ring bench's tables hold for
both. rx_digital is the logic of both lanes.

| Port of rx_lane2 | Direction | Function |
|---|---|---|
| padp, padn, padp_b, padn_b | in | lanes a and b, each terminated 2 x 50 ohm |
| iref | in | 20 uA reference current, into a pin at up to 0.83 V |
| band[3:0], fine[8:0] | in | ring codes, shared by both lanes |
| trim[59:0], trim_b[59:0] | in | sampler offset trims of lanes a and b |
| cal_en, bias_en, en, lane_on, lane_on_b | in | bring-up and power-down controls from rx_digital |
| d[9:0], d_b[9:0], clk_r | out | retimed samples of lanes a and b, and ring phase 0 |
| vdd, vss | supply | 1.8 V +-5 % |

The datasheet gives the full tables of rx_lane2's and rx_digital's ports and rx_digital's
registers.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | the leaf cells rx_term, bias, ctle_stage, sampler, ring, ring_dac, clkbuf, retime_ff, and ring_dac's unit and steering-pair cells |
| `spice/` | the hand-written parents with their wire estimates, ctle, rx_clock (bias, ring_dac, ring and the ring's power-down parts), rx_datapath (one lane), rx_lane and rx_lane2 |
| `rtl/` | deser, dsw, packer, rx_digital_path, lane b's follower_path and follower_deser, fll, offset_cal, bringup, prbs_check, regs, their synchronisers, the clock gate and the top rx_digital |
| `bench/` | the channel, the stand-in CTLE of the behavioural lane, and the cocotb logic bench in `bench/logic/` |
| `layout/` | the ring's Magic script and its plot |
| `flow/` | the OpenROAD flow script, its constraints and hooks, and the unsized timing estimate |
| `rx/bench/` | the benches that signoff and make run, the lane's among them |
| `rx/model/` | the model's equations of the channel, transmitter, link, window rule and the loop's bit-exact twin |
| `rx/measure/` | waveform, clock-edge, bit-stream and supply measurements |
| `rx/` | the shared ngspice runner, the RTL build and the document plots |
| `tests/` | unit tests, with our own inputs in `tests/cases/` |
| `signoff/` | the sign-off configurations of the lane and the drawn ring, the locked limits and the open items |
| `doc/` | datasheet, design notes of the clock and the logic, benches, CI record, design review, design failures and plots |

## Documents

| Document | File | What it holds |
|---|---|---|
| rx: 1 Gb/s blind oversampling receiver (the datasheet) | [doc/datasheet.rst](doc/datasheet.rst) | ports, registers, operation, every row of the specification with its run, tolerance curves |
| The clock | [doc/clock.rst](doc/clock.rst) | ring_dac, clock buffers, the drawn ring and how the ring bench measures them |
| The logic | [doc/logic.rst](doc/logic.rst) | bring-up, run, power-down, clock gates, the window rule, deser, the flow and the logic's repairs |
| Benches | [doc/benches.rst](doc/benches.rst) | what each bench runs and costs, block benches, crossed corners, planted faults, code and supply steps, lane cost, every command |
| Continuous integration and releases | [doc/ci.rst](doc/ci.rst) | the CI record and the release history |
| Design failures | [doc/failures.rst](doc/failures.rst) | each failure met, its cause and the fix |
| Design review of the plan | [doc/design_review.rst](doc/design_review.rst) | the reviews' findings and the runs that cover them |

The open items are listed in `signoff/pending`.

## ring_dac drawn by hand

ring_dac was written by a Python program up to commit b514182 and is drawn in xschem from commit
e9c9313. Before the program went, we compared the two netlists once in Netgen 1.5.321 with the
kit's setup file, both flattened.

| Comparison | Devices | Nets | Result |
|---|---|---|---|
| whole | 253 written, 239 drawn | 152, 138 | no match, from the unary segments' decode |
| every switch gated by a code bit taken out of both | 91, 91 | 82, 82 | unique match, no property errors |
| only the segments' switches taken out of both | 141, 141 | 100, 100 | unique match |

The drawing keeps the program's devices, sizes, band networks and binary fine switches, and
factors each segment's networks to one nfet and one pfet a bit. The ring bench's figures before
and after are in "The clock", section Drawing by hand.

## Release

A release is `signoff run signoff/rx.toml --release`, whose bars allow no open item. We ran it
once on commit e9c9313, outside CI, in 3125 s of wall time. It ended in `SIGNOFF FAIL rx (not
signed off)`, exit 1, with lock passed, 27 of 29 spec rows met and its 3 planted faults caught
(384 s). powerdown_current failed then, at 117.0, 73.2 and 339.7 uA, read from a transient that
took the termination charging the transmitter's couplings for a settled current. It is met now
(2.08, 3.54 and 2.50 uA), and the release was not run again. What blocks a release:

- logic_energy, 17.46 pJ/bit at tt against at most 10
- supply_sensitivity, 165.5 ppm/mV at ss against at most 100
- every other item of `signoff/pending`, which the release bars count as open, among them the
  drawn sampler, clock buffer and retimer, the two-lane corners outside CI and the design
  budgets inside the limits

Earlier release runs are in "Continuous integration and releases", section Release history.
