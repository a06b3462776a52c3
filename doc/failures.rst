Design failures
===============

Each failure met while building the lane, with its cause and the fix taken. Every figure here
comes from a schematic simulation, in the bench named at the head of its section.

Channel
-------

Bench: ``python3 -m rx.channel`` and ``tests/test_channel.py``.

- The first ladder (30 cm in 48 sections) was 1.5 dB off the continuous line at 2 GHz, because
  the error of a lumped ladder grows with the delay of each section. The line is now 20 cm in 56
  sections, 0.6 dB off at 2 GHz.
- Putting 14 dB of loss into 20 cm makes R larger than the reactance of L below about 100 MHz,
  so the line's impedance rises to about 320 ohm at 1 MHz. We kept it, because the loss from
  10 MHz to 1 GHz stays within about 1 dB of a long FR4 trace, and the deck states the
  compression.
- The known-delay IFFT test overshot by 6.6 %, from ripple where the spectrum of a 20 ps edge
  is cut at 20 GHz, and it placed the 50 % point at the pulse delay instead of half an edge
  later. The test now uses 100 ps edges and the right expected times.
- The section count and length were read as default arguments, fixed when the function was
  defined, so a length sweep always used the first values. They are now read at call time.
- ``set wr_vecnames off`` still sets the variable in ngspice, so wrdata wrote a header row. Our
  decks leave it unset.

Logic
-----

- Icarus 13 rejects variable indices into the outer dimensions of packed multi-dimensional
  arrays. The slot and pair tables of dsw are flat vectors read with ``+:`` part-selects.
- The RTL runner first accepted only Python integers, and the lane's sampling returns numpy
  integers. It now accepts any integer type and rejects bool and float.
- Verilator flagged the window logic's valid output as unused at the top. It now gates the
  error counter.

Retimer and measurements
------------------------

- The first synthetic eye had edges every 2 UI, so folding on a doubled UI still showed a clean
  eye and the factor-of-2 test could not fail. The test waveform now has runs of 1 to 3 UI.
- The first wrap test of the eye fold had equal gaps inside and across the fold, so it could not
  tell which gap was picked. The gaps are now unequal, in both orders.

Sampler
-------

Bench: ``python3 -m rx.sampler`` at tt, ss and ff.

- The SR latch loaded the StrongARM outputs by an amount that depended on the held state, so the
  sampler repeated its last decision for inputs up to about 10 mV. The StrongARM outputs now
  drive the bottom nfet of each NAND stack, which leaves about 1.5 mV.
- The kit's ``mult`` parameter scales only mismatch and does not multiply the device.
  Hand-written decks use ``m``, which xschem writes beside it.
- Capacitive trim on the x nodes moves the trip point by about 20 mV per fF, so even the
  smallest kit MOS capacitor gives a 10 mV step. The trim now uses pairs of varactors that
  differ only in width.
- Current-injection trim through long nfets was swamped by their channel capacitance and moved
  the offset the wrong way. We dropped it for the varactors.
- A 0.5 um precharge pfet on the x nodes could not reset the trim load in 1 ns, so decisions
  alternated every cycle and the search ignored the code. The precharge is now W=1, and the
  offset measurement checks that repeated decisions agree.
- Varactors at L=0.15 are mostly overlap capacitance, with an on to off ratio near 1.5. L=0.5
  gives about 1.5 times the trim range for the same load.
- The bit 4 and bit 5 varactors were about 20 % too large, giving a 12 mV step at code 15 to 16
  and a reversal at 31 to 32. They are now W=1.33 and W=3.3.
- In an ngspice control block ``>`` redirects output, so a comparison needs ``gt``.
- An ideal ramp clock source takes back the charge it delivered, so clock energy read near zero.
  The bench reports the delivered charge times vdd.

Clock
-----

Bench: ``python3 -m rx.ring`` at tt, ss and ff.

- A strong latch (half the switch size) with narrow starve devices let the switches, not the
  starve current, set the delay. Frequency rose only as the 0.3 to 0.6 power of current and
  spread by +-17 % over corners at fixed current. The switches are now W=4/2 with a latch a
  quarter their size and wider starve devices, which gives about +-1 % and an exponent of 0.7 to
  0.9.
- A linear band DAC with a floor of 17 steps plus fine covered only about 371 to 608 MHz at ss.
  band[3] now scales the whole band current by 25/17.
- With a floor of 16 steps, the step from band 0 to band 1 was 5.67 % at ff. The floor is now 17
  steps (5.33 % at ff).
- ngspice's control commands reject bracketed node names, so ``v(ph[0])`` fails. Bench nodes have
  plain names, and the subcircuit ports keep their buses.

Front end
---------

Bench: ``python3 -m rx.frontend`` at tt, ss and ff.

- The vcm divider gave 1.206 V instead of 1.25 V, because the heads and voltage coefficient of
  res_xhigh_po are not in a sheet-resistance estimate. The lower resistor is now 10.2 um long.
- The swing reached 613 mVppd at ff, because stage gain rises at -40 °C. The loads are now 2.0 um
  long (530 ohm), giving 557 mVppd.
- The bias and vcm current read 115 uA instead of 95 uA, because the bench added the 20 uA
  reference again although vdd already supplies it. The extra term is gone.
- Once the sampler was netlisted, its static current landed in the bias figure, because the
  samplers shared the bench's vdd. They now have their own supply in that bench.
- The eye bench with ten clocked samplers cost 9 CPU seconds a bit. It runs one PRBS7 period plus
  30 settling bits, and corner checks use capacitors in place of the samplers.
- A DC-coupled drive into the channel aborted with "timestep too small", because the source's
  0 V level fought the 1.25 V vcm. The bench transmitter is AC-coupled, as the architecture has.

Lane
----

Bench: ``python3 -m rx.lane lane`` at tt, and short cuts of its deck.

- The first lane run had 5 ps as the largest time step and needed about 15 Newton iterations a
  point, so 1 ns took 36 CPU seconds. With the step left to the truncation error (20 ps at most)
  12 ns took 32 s. The lane uses that.
- The bias and the ring shared one enable. The starving DAC's mirrors take hundreds of ns to
  settle, so the ring was released with almost no current and stalled near its balanced point
  for the whole run. rx_lane now has a separate bias_en, which bring-up raises before the bias
  wait, and the ring's en follows it.
- With the lane's ring wire estimate (4 fF a phase) the ring ran at 401 MHz on the code that the
  ring bench had found for 500 MHz. The ring's own node capacitance is small, so the estimate
  moves it by 20 %. The code search now loads the ring with the same ring_wires subcircuit.
- The model header swapped only the legacy resistor and capacitor files at ss and ff, so the
  kit's poly resistors and MIM capacitors stayed typical. It now includes the high and low
  parameter files, as signoff's header does.
