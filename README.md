# rx: 1 Gb/s blind 5x oversampling receiver

rx is receiver IP for a 1 Gb/s NRZ link between chips on one board. It takes a lossy differential
trace at its pads and delivers 16-bit words with a valid flag at 125 MHz. It is built in SKY130
for 1.8 V +-5 % and -40 to 125 °C.

The receiver never locks a clock to the data. A free-running ring at 500 MHz gives ten phases
200 ps apart, ten StrongARM samplers take five samples in every UI, and the logic picks one
sample a bit with the dynamic sampling window method ("The Design and Simulation of
Single-bit-data Blind Oversampling Data-recovery Circuit for USB2.0 Interface", section 3 and
table 1). Each window of five samples yields zero, one or two bits, so the lane needs no lock
time and no add/drop FIFO.

```
 bench                      rx_lane (transistors)                                    rx_digital_path (RTL)
 PRBS7, 50 ohm -> channel -> rx_term -> ctle (2 stages) -> 10 x sampler -> retimer -> deser 1:2:2 -> dsw -> packer -> word[15:0], valid
 0.8 Vppd         14 dB     ESD, 2x50 ohm  about 15 dB       StrongARM, trim   2 steps     clk_r = phase 0, clk_word = clk_r / 4
                                                                 ^ 10 phases
                  bias (iref 20 uA) -> ring_dac (band 4 bits, fine 9 bits) -> ring (5 stages) -> 20 x clkbuf
```

## Results

All figures come from schematic netlists (no block is drawn or extracted yet). The lane figures
are those of the lane bench in the last clean-clone run of `.ci/run`, whose
`signoff run signoff/rx.toml` ran `python3 -m rx.lane lane` at each corner and ended in SIGNOFF
OPEN. Corners are tt (1.80 V, 27 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff
(1.89 V, -40 °C, low). The lane sends a preamble of 21 bits, the 127-bit PRBS7 and 24 tail bits
at +1000 ppm from nominal, 172 bits simulated in all. A run this short proves no low error rate.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| errors in the PRBS7 block | 0 | 0 | 0 | 0 |
| bits compared | 127 | 127 | 127 | at least 127 |
| flagged windows | 0 | 0 | 0 | |
| eye width at the sampler inputs (UI) | 0.925 | 0.883 | 0.957 | at least 0.55 at ss |
| energy (pJ/bit) | 8.19 | 7.61 | 8.85 | at most 32 at tt (stretch 18) |
| ring band and fine codes | 12, 199 | 13, 295 | 11, 202 | |
| ring frequency in the lane (MHz) | 499.56 | 499.55 | 499.56 | |
| effective offset of the data (ppm) | +1882 | +1909 | +1891 | |
| CTLE common mode in calibration (V) | 1.483 | 1.341 | 1.618 | |
| sampler trim code | 31 | 30 | 31 | |
| CPU seconds a simulated bit | 4.3 | 5.8 | 6.4 | budget about 1 |

- The energy covers the CTLE, samplers and trim, ring and DAC, clock buffers, retimer and bias,
  from the lane's supply and the 20 uA reference over the PRBS7 block.
- The effective offset is larger than the +1000 ppm sent, because the ring runs about 900 ppm
  slower in the lane than on the code that the search found on the ring alone.
- The row prbs_corners asks for the extracted ring. The ring is not drawn yet, so the lane at ss
  and ff still runs its schematic, and that part stays open in `signoff/pending`.
- The CPU cost is over its budget of about one second a bit and is listed as open.

![eye at the sampler inputs, tt](doc/eye_tt.png)

The eye is the differential CTLE output over the PRBS7 block of the tt lane run. The channel
has 14 dB of loss at 500 MHz between 50 ohm ports, with 200 fF at each end.

![channel loss](doc/channel_loss.png)

Block figures from each block's own bench (schematic):

| Block | Figure | tt | ss | ff |
|---|---|---|---|---|
| CTLE (`python3 -m rx.frontend --eye --load capacitors`) | boost DC to 500 MHz (dB) | 15.0 | 14.7 | 15.7 |
| | output swing (mVppd) | 479 | 461 | 557 |
| | supply current (mA) | 2.30 | 2.28 | 2.33 |
| sampler (`python3 -m rx.sampler`) | trim step (mV) | 2.63 | 2.15 | 2.98 |
| | trim range (mV) | -82 to +84 | -68 to +69 | -92 to +92 |
| | clock to settled output for 10 mV (ps) | 231 | 307 | 177 |
| retime_ff (`python3 -m rx.retime`) | clock to q, rising and falling (ps) | 104, 149 | 134, 189 | 84, 124 |
| ring with wire estimate (`rx.ring`) | range over all codes (MHz) | to 593 | to 544 | 292 to 630 |

The CTLE and sampler rows at ss and ff were run before the model header took the kit's resistor
and capacitor corners. With them, the CTLE's swing at ss and its boost at ff move out of their
budgets (listed as ctle_corners in `signoff/pending`).

## Ports of rx_lane

| Port | Direction | Function |
|---|---|---|
| padp, padn | in | differential input at the pads, terminated 2 x 50 ohm to an internal 1.25 V |
| iref | in | 20 uA reference current from outside the IP |
| band[3:0], fine[8:0] | in | ring frequency codes |
| trim[59:0] | in | sampler offset trims, six bits a sampler, code 32 at mid-range |
| cal_en | in | opens the first CTLE stage's tail so that the samplers see zero differential |
| bias_en | in | turns on the bias, raised before the bias wait of bring-up |
| en | in | releases the ring's start-up clamp once the bias has settled |
| d[9:0] | out | retimed samples, sample 0 earliest, changing on the falling edge of clk_r |
| clk_r | out | buffered ring phase 0 at 500 MHz |
| vdd, vss | supply | 1.8 V +-5 % |

bias_en is a port that the plan did not have. The plan's single enable released the ring before
its starving DAC had settled (see `doc/failures.rst`).

## Tools

The project needs `signoff`, the sign-off command installed on this machine, with ngspice,
xschem, Icarus Verilog, Verilator and the SKY130 kit under `$PDK_ROOT`. Only a run whose last
line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that
failed is on the list of open items in `signoff/pending`, which CI prints.

Python packages are in `requirements.txt` (numpy, scipy, matplotlib, pytest, cocotb).

## Commands

| Command | What it does |
|---|---|
| `make lane` | netlists the leaves and runs the whole transistor lane at tt through `signoff sim signoff/rx.toml lane --corner tt`, printing its figures |
| `make check` | builds everything from source, runs the unit tests and `signoff run signoff/rx.toml`; `.ci/run` calls it |
| `make netlist` | netlists every xschem leaf into `build/netlist/` |
| `make rtl` | lints the RTL in Verilator and compiles it in Icarus |
| `make test` | the unit tests alone (`pytest tests`) |
| `make plots` | the channel loss plot |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: rx_term, bias, ctle_stage, sampler, ring, ring_dac, clkbuf, retime_ff |
| `spice/` | hand-written parents, ctle and rx_lane, with their wire estimates |
| `bench/` | the channel and the stand-in CTLE of the behavioural lane |
| `rtl/` | deser, dsw, packer and their top, rx_digital_path |
| `rx/` | the Python model, the lane script, the block benches and the measurements |
| `tests/` | unit tests, with our own inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design review, design failures and plots |

## The lane script

`python3 -m rx.lane model|lane` serves the two benches of `signoff/rx.toml`. At the corner that
signoff gives it, it reads the leaves through `$SIGNOFF_NETLIST` and the models through
`$SIGNOFF_HEADER`, then measures the blocks it needs.

- The ring's band and fine codes come from a search on the ring's simulated frequency: the band
  nearest 500 MHz at fine 256, then a binary search of fine. The frequency loop (fll) is not
  built yet, and it will replace this search.
- The sampler trim comes from the same six-step search that offset calibration will run, on one
  sampler with zero differential input. All ten samplers get that code, since the bench has no
  mismatch.

The model bench stops there. The lane bench then simulates the whole transistor lane: the ring
starts from its enable, the transmitter sends a preamble and the 127-bit PRBS7 at +1000 ppm
through the channel, and the retimed d[9:0] is sampled on each rising edge of clk_r and fed to
the RTL in Icarus. The recovered bits are aligned with those sent and compared. The script exits
non-zero on a missing netlist, a failed simulation or a garbled waveform file.

## Continuous integration

`.ci/run` installs the Python packages, makes `$HOME/.xschem` and calls `make check`. The last
clean-clone run with an empty HOME took 1267 s of wall time on 8 cores. The unit tests took 49 s
(188 passed), and `signoff run` took the rest, with the lane at ff (about 21 minutes) as the
longest bench. signoff runs the six bench runs (two benches at three corners) at once.
