* channel: differential board trace, fitted loss and a T line
* Written by python3 -m rx.model.channel --write bench/channel.spice; edit rx/model/channel.py, not this file.
*
* Each line stands for 3.223 m of 50 ohm stripline, 0.1 mm wide in 18 um copper,
* eps 4 and tan d 0.02 at 1 GHz (wideband Debye), |Z0| 52.1 ohm at 10 MHz and 50.6 ohm at 2 GHz,
* 200 fF of pad at each end: 14 dB at 500 MHz between 50 ohm ports (100 ohm differential).
* The line's delay of 21.25 ns is taken out. 3 constant-resistance bridged-T sections carry the loss,
* their bridges parallel R-L cells at 0.1, 16.7, 215, 774 MHz, and a T line of 1 ns follows.
* The sections have no DC resistance (the trace has 30.9 ohm) and no DC path to ground.
* 126 elements; the 56-section ladder before had 2598.

.subckt channel inp inn outp outn
* LINE P
Cpadp1 inp 0 2e-13
Xp1 inp p1 channel_section
Xp2 p1 p2 channel_section
Xp3 p2 p3 channel_section
Tp p3 0 outp 0 z0=50 td=1e-09 rel=10
Cpadp2 outp 0 2e-13
* LINE N
Cpadn1 inn 0 2e-13
Xn1 inn n1 channel_section
Xn2 n1 n2 channel_section
Xn3 n2 n3 channel_section
Tn n3 0 outn 0 z0=50 td=1e-09 rel=10
Cpadn2 outn 0 2e-13
.ends channel

* SECTION
.subckt channel_section a b
Rleft a m 50
Rright m b 50
* bridge
Lbridge a c1 1.4883e-08
Rcell1 c1 c2 4.79223
Lcell1 c1 c2 7.62707e-06
Rcell2 c2 c3 1.38565
Lcell2 c2 c3 1.32056e-08
Rcell3 c3 c4 8.6694
Lcell3 c3 c4 6.41757e-09
Rcell4 c4 b 9.27111
Lcell4 c4 b 1.90639e-09
* dual arm
Carm m 0 5.9532e-12
Rarm1 m d1 521.678
Carm1 d1 0 3.05083e-09
Rarm2 m d2 1804.21
Carm2 d2 0 5.28224e-12
Rarm3 m d3 288.371
Carm3 d3 0 2.56703e-12
Rarm4 m d4 269.655
Carm4 d4 0 7.62556e-13
.ends channel_section
