* Stand-in for the transistor CTLE, used only by the behavioural lane test. It acts on the
* differential voltage and rebuilds the outputs around a 1.3 V common mode.
.subckt ctle_behavioural inp inn outp outn
* DIFFERENCE
ediff in_diff 0 inp inn 1
* LEAD NETWORK, zero 100 MHz and pole 800 MHz, 18 dB from DC to high frequency
rlead in_diff lead 7k
clead in_diff lead 227f
rshunt lead 0 1k
* GAIN AND OUTPUT POLE
egain gain 0 lead 0 4
rpole gain pole 1k
cpole pole 0 80f
eoutp outp 0 value={1.3 + 0.5*v(pole)}
eoutn outn 0 value={1.3 - 0.5*v(pole)}
.ends ctle_behavioural
