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

RESULTS_TABLE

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
