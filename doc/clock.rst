The clock
=========

rx_clock is the clock of both lanes. It holds the bias, ring_dac, the ring and the wires from the
ring's ports to the clock buffers. The ring is five pseudo-differential current-starved stages
and gives ten phases 200 ps apart at 500 MHz. ring_dac sets its starving current from the band
and fine codes, and each lane takes the phases through its own twenty clock buffers.

The ring's figures are in the datasheet, section Specification, subsection Clock. The benches
that measure them are in "Benches".

ring_dac
--------

The band current is a ladder of 278 nA nfet units that follows a geometric one, 46.7 to 105.6 uA
(2.26:1), with every step at most 6.1 % of current. Fine adds a current proportional to the
band's, 1/3584 of it a code, so the step in ppm is the same in every band. fine[4:0] are binary
and fine[8:5] are fifteen unary segments of 32 units, so no carry changes more than 63 units.
Its full scale is set for the drawn ring's 11.7 fF of wire a phase and the lane's 2 fF of port
wires.

For the second lane's load we raised ring_dac's full scale 25 %, with 36 units in its band
reference diode where it had 45.

The loop changes the code while data flows, so a code change moves no node that a unit's gate
or source hangs on.

- Every band and fine unit conducts all the time through a cascode. At the cascode's drain an
  nfet network gated by the code bits steers the current into its summing diode (pb for the
  band, pf for fine) while the unit is on. A pfet network gated by the same bits steers it into
  a dump diode of the summing diode's size while the unit is off. The unary segments' networks
  decode "code at least k" from fine[8:5] directly. A band term's nfets go in series to pb and
  each of its pfets goes alone to pb_dump. A segment walks its number from fine[8] down to the
  number's lowest set bit. A set bit puts its nfet in series on the summing side and its pfet
  alone to pf_dump, and a clear bit puts its nfet alone to pf and its pfet in series on the dump
  side. On-current so passes nfets only and dumped current pfets only, with one nfet and one
  pfet a bit.
- The switches are low-threshold devices gated by the code bits themselves, so no inverter is
  needed. The nfets conduct above about 1.15 V of gate and the pfets below about 0.3 V, so both
  paths are off for a few tens of ps of each 100 ps edge, and the cascode drain carries the
  unit's current meanwhile. The decode breaks before it makes. Inverters with unequal pull-up
  and pull-down would make before they break, but they made the DAC's operating-point sweep ten
  times slower and landed some of its points off their solution.
- nr and the cascode biases carry MIM capacitors. nf, the fine units' gate, must follow the band
  current, so it has none. Its 639 units of L=16 already load it heavily, and a code change no
  longer kicks it.
- vbn carries 16 pF, which smooths the different settling of pb and pf after a band move.
- The mirrors from the reference to vbn (M1, the copies of pb and pf, and the copy of vbn into
  vbp) are stacked with low-threshold cascodes on their own gates, and the bias cell's DAC
  reference is cascoded too, so the starving current hardly follows the supply.

ring_dac is drawn in xschem, with the reason for each size beside its device. Each band and fine
unit is one ring_dac_unit (the unit array as one device with its multiplier, its cascode and the
first steering pair), and each further pair is one ring_dac_steer. The mirrors, references,
cascode biases, capacitors and outputs are drawn once in ``xschem/ring_dac.sch``. Flattened it has
239 devices. The band ladder's equations are in the model, ``rx/model/dac.py``, which the loop's
model and the tests read. All thirteen code bits come from one ref_clk register in
rx_digital, behind the override multiplexers.

Reference input
---------------

The user's 20 uA enters iref straight into the bias's reference diode, M12's low-threshold
cascode on M1, so the pin sits at that diode's voltage. The switch that opens the path while
bias_en is low, M14, is in M1's source with its gate at bias_en, where it has the whole supply
for gate drive at every corner and drops about 2 mV at 20 uA. M15, half its size, sits under the
DAC reference M4 and drops the same at 10 uA, so the mirror's ratio holds.

The ring, model, lane, lanes, powerdown and reference benches feed iref from the user's source
as a pfet mirror (W=32 L=2) on the IP's own supply.
Over every crossing of 1.71 to 1.89 V and -40 to 125 °C at tt, ss and ff the pin sits at 0.72 to
0.83 V and the mirror delivers 19.90 to 20.02 uA (reference bench, schematic bias). The highest
pin voltage, 0.83 V, comes with slow transistors at -40 °C.

Drawing by hand
---------------

Up to commit b514182 a Python program wrote ring_dac's schematic. The drawing that replaced it
keeps the program's devices and sizes, its band networks and binary fine switches. The fifteen
segments' networks are factored, 49 nfet and pfet pairs against 112 switches. Netgen's
comparison of the two netlists is in the README, section "ring_dac drawn by hand".

We ran the ring bench (``signoff sim signoff/rx.toml ring``, extracted ring, schematic DAC) on
both, outside CI. At ss the program's DAC came from an export of commit b514182, and its figures
repeat those of the clean-clone CI run of commit bcfa54c.

================================= ================= ================= ================= =================
Figure                            tt, program       tt, drawn         ss, program       ss, drawn
================================= ================= ================= ================= =================
range (MHz)                       329.27 to 687.79  329.27 to 687.79  327.83 to 622.67  327.83 to 622.63
500 MHz code                      band 9, fine 45   band 9, fine 45   band 9, fine 299  band 9, fine 299
phase spacing at 500 MHz (ps)     198.57 to 203.37  198.57 to 203.37  198.48 to 203.65  198.50 to 203.62
supply sensitivity (ppm/mV)       24.408            24.408            159.41            159.32
largest fine step, 8 samples      271.59            273.11            228.9             228.9
(ppm)
largest code-step excursion (ppm) 2,964             2,544             1,987             1,736
================================= ================= ================= ================= =================

- At tt the tune gap (207.08 ppm), the nominal fine step (246.01 ppm) and the DAC current at 500
  MHz (991.5 uA) are the same to their digits.
- The worst fine step over the mismatch samples moved at tt because the same seeds draw onto a
  different device list.
- The code steps move both ways at fine 31 to 32, 223 to 224 and 255 to 256, since the segments'
  floating inner nodes sit in other places and share charge with pf and pf_dump differently. We
  did not separate the contributions.
- At ss a shared series nfet stands where the program had parallel branches in segments 5, 9, 10,
  11 and 13, and from band 4 up the drawn DAC gives slightly less current at high codes, 46 ppm at
  band 15 fine 511 (operating-point sweep of the DAC alone). Its smallest fine step is 148 ppm
  there against 180, with no reversal. The ring's transients at ss also run 20 to 50 ppm slower
  at codes where the DAC's operating point is the same, which we did not trace.

Clock buffers
-------------

Each lane has its own twenty clock buffers, ten for the samplers and ten for the retimer. A
buffer's on pin gates its third stage. With on low, out = nor(o2, off) holds out low while the
first two stages keep switching, so the ring sees the same load with a lane off.

At tt, at the 500 MHz code, switching lane b's buffers off moves the ring by +3.3 ppm under
lane a. A buffer draws 29.0 uA on and 8.9 uA off (4.5 uA in its first stage, 4.3 uA in its
second), and lane a's outputs have a duty of 49.6 %. These figures come from a pair of 48 ns
ring bench decks run once outside CI.

Drawn ring
----------

The ring is drawn in Magic by ``layout/ring.tcl`` (``make layout``) in the folded order 1 5 2 4 3
at one stage pitch, so the ten output taps stand at a 3.21 um pitch along the top edge and carry
the ph ports. Each phase runs on a met2 track cut to its own hop and padded to one common length
of 14.1 um, between grounded shields, and reaches its stages through met3 taps of one height.
Six lanes hold the ten tracks, and every phase sees the same wire and the same neighbours. The
starve devices of each stage sit in its own column, fed by vbp and vbn rails over all five. The
picture in the datasheet, section Curves, subsection Layout, is drawn by
``$PYTHON_EXE layout/plot.py``.

How the ring bench measures the clock
-------------------------------------

The ring bench measures the DAC's current at every code by operating point, the ring's frequency
on a few transients along that current, and the phase spacing at the 500 MHz code with the
lane's loads. It runs eight fixed-seed mismatch samples of ring_dac (seeds 101 to 108) over the
bands that reach 500 MHz. Each operating-point sweep measures segments 0 and 1 whole and both
ends of every other segment, and fills the rest from segment 1's shape, since every segment adds
the same binary units. On a mismatch sample at tt this is within 1.2 ppm of the whole sweep.

The bench runs four code changes at the band that holds 500 MHz. They are fine 31 to 32, 223 to
224 and 255 to 256, and the band move from fine 511 of the band below to the code of equal
current. The bench runs the ring with its DAC, bias and clock buffers for 30 ns after the change,
every code bit switching through a 100 ps edge at once. The DAC and bias alone, with the ring held
stopped as their load, carry the same change on to 500 ns, and the ring's current-to-frequency
slope turns their control current into frequency. ``step_excursion_ppm`` is the larger of the two
reads, against the new code's settled frequency, averaged over any 10 ns. Two more transients at
the 500 MHz code, 10 mV of supply apart, give ``supply_ppm_per_mv``.

Code changes
------------

The band move goes from fine 511 of the band below to the fine code of equal current that the
loop sets (288 to 311 in the clean-clone CI run of commit bcfa54c). Most of its excursion is the
fine units' current catching up with the band's after the move, through nf, whose units of L=16
take about 130 ns to move their gates. Over the last 10 ns of the 500 ns the DAC's control
current is within 10 ppm of its settled value at tt and ff. At ss, with the raised full scale, it
is still 215 to 800 ppm of frequency away, a tail whose cause we have not found. Tail decks of the
ss band move, run once outside CI, settled within 10 ppm with 45 units.

The ring also settles slowly after it starts. This is open as ring_start_settling, and the
datasheet, section Specification, subsection Lane on transistors, gives its figures.
