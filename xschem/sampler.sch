v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=trim[5:0]}
C {opin.sym} -400 -280 0 0 {name=p5 lab=q}
C {opin.sym} -400 -250 0 0 {name=p6 lab=qb}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=vss}
T {StrongARM latch, clk high evaluates, clk low resets. q is high when inp > inn.
Trim is offset binary, code 32 at mid. Each code step up raises the trip point
(inp - inn where q flips) by about 3.2 mV at tt at the calibration common mode of 1.51 V,
so codes 0 to 63 span about -98 to +102 mV.
Bit k moves varactor capacitance between xp and xn. Bits 0 to 3 switch pairs of nfet
varactors (L=0.5) whose widths differ by 2^k x 0.1 um, bits 4 and 5 one varactor a side.
A varactor is large with its source and drain low, so trim[k] high loads xp.
L=0.5 keeps overlap small against the channel, for a larger on-off ratio.} -400 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M1 L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 580 400 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 620 430 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l4 lab=vss}
T {W=10 for a fast tail at vdd gate} 660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M2 L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l5 lab=xp}
C {lab_pin.sym} 380 250 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 420 280 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 420 250 0 1 {name=l8 lab=vss}
T {W=10, large pair for low offset} 460 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=M3 L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l9 lab=xn}
C {lab_pin.sym} 780 250 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 820 280 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 820 250 0 1 {name=l12 lab=vss}
T {matches M2} 860 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=M4 L=0.15 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 420 130 0 1 {name=l15 lab=xp}
C {lab_pin.sym} 420 100 0 1 {name=l16 lab=vss}
T {lvt W=5 for fast regeneration} 460 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 100 0 0 {name=M5 L=0.15 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 780 100 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 820 130 0 1 {name=l19 lab=xn}
C {lab_pin.sym} 820 100 0 1 {name=l20 lab=vss}
T {matches M4} 860 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -50 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 380 -50 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 420 -20 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 420 -50 0 1 {name=l24 lab=vdd}
T {W=2 restores the losing side} 460 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -50 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -80 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 780 -50 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 820 -20 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 820 -50 0 1 {name=l28 lab=vdd}
T {matches M6} 860 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 -50 0 0 {name=M8 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -80 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 130 -50 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 170 -20 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 170 -50 0 1 {name=l32 lab=vdd}
T {W=3 resets outn fully in the 1 ns reset half: at W=1 the last decision
left 6 mV of hysteresis at tt, at W=3 about 3 mV} 210 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -50 0 0 {name=M9 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -80 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1030 -50 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 1070 -20 0 1 {name=l35 lab=outp}
C {lab_pin.sym} 1070 -50 0 1 {name=l36 lab=vdd}
T {matches M8} 1110 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 250 0 0 {name=M10 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 220 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 130 250 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 170 280 0 1 {name=l39 lab=xp}
C {lab_pin.sym} 170 250 0 1 {name=l40 lab=vdd}
T {W=3 resets xp and its trim load fully, see M8} 210 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 250 0 0 {name=M11 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 220 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1030 250 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1070 280 0 1 {name=l43 lab=xn}
C {lab_pin.sym} 1070 250 0 1 {name=l44 lab=vdd}
T {matches M10} 1110 230 0 0 0.2 0.2 {}
T {NAND SR latch. outn and outp drive the bottom nfets of the stacks,
so the load on them does not depend on the held state (no memory).} 1400 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -50 0 0 {name=M12 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -80 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1380 -50 0 0 {name=l46 lab=outn}
C {lab_pin.sym} 1420 -20 0 1 {name=l47 lab=q}
C {lab_pin.sym} 1420 -50 0 1 {name=l48 lab=vdd}
T {W=3 for q rise in 60 ps, more adds hysteresis} 1460 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1650 -50 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 -80 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1630 -50 0 0 {name=l50 lab=qb}
C {lab_pin.sym} 1670 -20 0 1 {name=l51 lab=q}
C {lab_pin.sym} 1670 -50 0 1 {name=l52 lab=vdd}
T {W=1 only holds q, and lets q fall fast} 1710 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 100 0 0 {name=M14 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 70 0 1 {name=l53 lab=q}
C {lab_pin.sym} 1630 100 0 0 {name=l54 lab=qb}
C {lab_pin.sym} 1670 130 0 1 {name=l55 lab=sq}
C {lab_pin.sym} 1670 100 0 1 {name=l56 lab=vss}
T {W=3 x 2 in series, q falls within 300 ps at ss} 1710 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 250 0 0 {name=M15 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 220 0 1 {name=l57 lab=sq}
C {lab_pin.sym} 1630 250 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 1670 280 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1670 250 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -50 0 0 {name=M16 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -80 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1980 -50 0 0 {name=l62 lab=outp}
C {lab_pin.sym} 2020 -20 0 1 {name=l63 lab=qb}
C {lab_pin.sym} 2020 -50 0 1 {name=l64 lab=vdd}
T {matches M12} 2060 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 -50 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -80 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2230 -50 0 0 {name=l66 lab=q}
C {lab_pin.sym} 2270 -20 0 1 {name=l67 lab=qb}
C {lab_pin.sym} 2270 -50 0 1 {name=l68 lab=vdd}
T {matches M13} 2310 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 100 0 0 {name=M18 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 70 0 1 {name=l69 lab=qb}
C {lab_pin.sym} 2230 100 0 0 {name=l70 lab=q}
C {lab_pin.sym} 2270 130 0 1 {name=l71 lab=sqb}
C {lab_pin.sym} 2270 100 0 1 {name=l72 lab=vss}
T {matches M14} 2310 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 250 0 0 {name=M19 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 220 0 1 {name=l73 lab=sqb}
C {lab_pin.sym} 2230 250 0 0 {name=l74 lab=outp}
C {lab_pin.sym} 2270 280 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2270 250 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 180 700 0 0 {name=l78 lab=trim[0]}
C {lab_pin.sym} 220 730 0 1 {name=l79 lab=trimn[0]}
C {lab_pin.sym} 220 700 0 1 {name=l80 lab=vdd}
T {W=0.5/1 drives the varactor channel charge} 260 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 820 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 790 0 1 {name=l81 lab=trimn[0]}
C {lab_pin.sym} 180 820 0 0 {name=l82 lab=trim[0]}
C {lab_pin.sym} 220 850 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 220 820 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 980 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 950 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 180 980 0 0 {name=l86 lab=trimn[0]}
C {lab_pin.sym} 220 1010 0 1 {name=l87 lab=trimp[0]}
C {lab_pin.sym} 220 980 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=M23 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l89 lab=trimp[0]}
C {lab_pin.sym} 180 1100 0 0 {name=l90 lab=trimn[0]}
C {lab_pin.sym} 220 1130 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 220 1100 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 700 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 670 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 600 700 0 0 {name=l94 lab=trim[1]}
C {lab_pin.sym} 640 730 0 1 {name=l95 lab=trimn[1]}
C {lab_pin.sym} 640 700 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 820 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 790 0 1 {name=l97 lab=trimn[1]}
C {lab_pin.sym} 600 820 0 0 {name=l98 lab=trim[1]}
C {lab_pin.sym} 640 850 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 640 820 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 980 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 950 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 600 980 0 0 {name=l102 lab=trimn[1]}
C {lab_pin.sym} 640 1010 0 1 {name=l103 lab=trimp[1]}
C {lab_pin.sym} 640 980 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 1100 0 0 {name=M27 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1070 0 1 {name=l105 lab=trimp[1]}
C {lab_pin.sym} 600 1100 0 0 {name=l106 lab=trimn[1]}
C {lab_pin.sym} 640 1130 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 640 1100 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 700 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 670 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1020 700 0 0 {name=l110 lab=trim[2]}
C {lab_pin.sym} 1060 730 0 1 {name=l111 lab=trimn[2]}
C {lab_pin.sym} 1060 700 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 820 0 0 {name=M29 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 790 0 1 {name=l113 lab=trimn[2]}
C {lab_pin.sym} 1020 820 0 0 {name=l114 lab=trim[2]}
C {lab_pin.sym} 1060 850 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1060 820 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 980 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 950 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1020 980 0 0 {name=l118 lab=trimn[2]}
C {lab_pin.sym} 1060 1010 0 1 {name=l119 lab=trimp[2]}
C {lab_pin.sym} 1060 980 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1100 0 0 {name=M31 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 1 {name=l121 lab=trimp[2]}
C {lab_pin.sym} 1020 1100 0 0 {name=l122 lab=trimn[2]}
C {lab_pin.sym} 1060 1130 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1060 1100 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 700 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 670 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1440 700 0 0 {name=l126 lab=trim[3]}
C {lab_pin.sym} 1480 730 0 1 {name=l127 lab=trimn[3]}
C {lab_pin.sym} 1480 700 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 820 0 0 {name=M33 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 790 0 1 {name=l129 lab=trimn[3]}
C {lab_pin.sym} 1440 820 0 0 {name=l130 lab=trim[3]}
C {lab_pin.sym} 1480 850 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1480 820 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1460 980 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 950 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1440 980 0 0 {name=l134 lab=trimn[3]}
C {lab_pin.sym} 1480 1010 0 1 {name=l135 lab=trimp[3]}
C {lab_pin.sym} 1480 980 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1100 0 0 {name=M35 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1070 0 1 {name=l137 lab=trimp[3]}
C {lab_pin.sym} 1440 1100 0 0 {name=l138 lab=trimn[3]}
C {lab_pin.sym} 1480 1130 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1480 1100 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 700 0 0 {name=M36 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 670 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1860 700 0 0 {name=l142 lab=trim[4]}
C {lab_pin.sym} 1900 730 0 1 {name=l143 lab=trimn[4]}
C {lab_pin.sym} 1900 700 0 1 {name=l144 lab=vdd}
T {W=1/2 drives the varactor channel charge} 1940 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 820 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 790 0 1 {name=l145 lab=trimn[4]}
C {lab_pin.sym} 1860 820 0 0 {name=l146 lab=trim[4]}
C {lab_pin.sym} 1900 850 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1900 820 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 980 0 0 {name=M38 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 950 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1860 980 0 0 {name=l150 lab=trimn[4]}
C {lab_pin.sym} 1900 1010 0 1 {name=l151 lab=trimp[4]}
C {lab_pin.sym} 1900 980 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1100 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1070 0 1 {name=l153 lab=trimp[4]}
C {lab_pin.sym} 1860 1100 0 0 {name=l154 lab=trimn[4]}
C {lab_pin.sym} 1900 1130 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1900 1100 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 700 0 0 {name=M40 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 670 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 2280 700 0 0 {name=l158 lab=trim[5]}
C {lab_pin.sym} 2320 730 0 1 {name=l159 lab=trimn[5]}
C {lab_pin.sym} 2320 700 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 820 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 790 0 1 {name=l161 lab=trimn[5]}
C {lab_pin.sym} 2280 820 0 0 {name=l162 lab=trim[5]}
C {lab_pin.sym} 2320 850 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 2320 820 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 980 0 0 {name=M42 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 950 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 2280 980 0 0 {name=l166 lab=trimn[5]}
C {lab_pin.sym} 2320 1010 0 1 {name=l167 lab=trimp[5]}
C {lab_pin.sym} 2320 980 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1100 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1070 0 1 {name=l169 lab=trimp[5]}
C {lab_pin.sym} 2280 1100 0 0 {name=l170 lab=trimn[5]}
C {lab_pin.sym} 2320 1130 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2320 1100 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=M100 L=0.5 W=0.52 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l173 lab=trimn[0]}
C {lab_pin.sym} 180 1300 0 0 {name=l174 lab=xp}
C {lab_pin.sym} 220 1330 0 1 {name=l175 lab=trimn[0]}
C {lab_pin.sym} 220 1300 0 1 {name=l176 lab=vss}
T {W=0.42+1x0.1 against 0.42, weight 1} 260 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1450 0 0 {name=M101 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1420 0 1 {name=l177 lab=trimn[0]}
C {lab_pin.sym} 180 1450 0 0 {name=l178 lab=xn}
C {lab_pin.sym} 220 1480 0 1 {name=l179 lab=trimn[0]}
C {lab_pin.sym} 220 1450 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1600 0 0 {name=M102 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l181 lab=trimp[0]}
C {lab_pin.sym} 180 1600 0 0 {name=l182 lab=xp}
C {lab_pin.sym} 220 1630 0 1 {name=l183 lab=trimp[0]}
C {lab_pin.sym} 220 1600 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1750 0 0 {name=M103 L=0.5 W=0.52 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1720 0 1 {name=l185 lab=trimp[0]}
C {lab_pin.sym} 180 1750 0 0 {name=l186 lab=xn}
C {lab_pin.sym} 220 1780 0 1 {name=l187 lab=trimp[0]}
C {lab_pin.sym} 220 1750 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 1300 0 0 {name=M104 L=0.5 W=0.62 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1270 0 1 {name=l189 lab=trimn[1]}
C {lab_pin.sym} 600 1300 0 0 {name=l190 lab=xp}
C {lab_pin.sym} 640 1330 0 1 {name=l191 lab=trimn[1]}
C {lab_pin.sym} 640 1300 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 1450 0 0 {name=M105 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1420 0 1 {name=l193 lab=trimn[1]}
C {lab_pin.sym} 600 1450 0 0 {name=l194 lab=xn}
C {lab_pin.sym} 640 1480 0 1 {name=l195 lab=trimn[1]}
C {lab_pin.sym} 640 1450 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 1600 0 0 {name=M106 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1570 0 1 {name=l197 lab=trimp[1]}
C {lab_pin.sym} 600 1600 0 0 {name=l198 lab=xp}
C {lab_pin.sym} 640 1630 0 1 {name=l199 lab=trimp[1]}
C {lab_pin.sym} 640 1600 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 1750 0 0 {name=M107 L=0.5 W=0.62 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1720 0 1 {name=l201 lab=trimp[1]}
C {lab_pin.sym} 600 1750 0 0 {name=l202 lab=xn}
C {lab_pin.sym} 640 1780 0 1 {name=l203 lab=trimp[1]}
C {lab_pin.sym} 640 1750 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1300 0 0 {name=M108 L=0.5 W=0.82 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 1 {name=l205 lab=trimn[2]}
C {lab_pin.sym} 1020 1300 0 0 {name=l206 lab=xp}
C {lab_pin.sym} 1060 1330 0 1 {name=l207 lab=trimn[2]}
C {lab_pin.sym} 1060 1300 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1450 0 0 {name=M109 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1420 0 1 {name=l209 lab=trimn[2]}
C {lab_pin.sym} 1020 1450 0 0 {name=l210 lab=xn}
C {lab_pin.sym} 1060 1480 0 1 {name=l211 lab=trimn[2]}
C {lab_pin.sym} 1060 1450 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1600 0 0 {name=M110 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l213 lab=trimp[2]}
C {lab_pin.sym} 1020 1600 0 0 {name=l214 lab=xp}
C {lab_pin.sym} 1060 1630 0 1 {name=l215 lab=trimp[2]}
C {lab_pin.sym} 1060 1600 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1750 0 0 {name=M111 L=0.5 W=0.82 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1720 0 1 {name=l217 lab=trimp[2]}
C {lab_pin.sym} 1020 1750 0 0 {name=l218 lab=xn}
C {lab_pin.sym} 1060 1780 0 1 {name=l219 lab=trimp[2]}
C {lab_pin.sym} 1060 1750 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1300 0 0 {name=M112 L=0.5 W=1.22 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1270 0 1 {name=l221 lab=trimn[3]}
C {lab_pin.sym} 1440 1300 0 0 {name=l222 lab=xp}
C {lab_pin.sym} 1480 1330 0 1 {name=l223 lab=trimn[3]}
C {lab_pin.sym} 1480 1300 0 1 {name=l224 lab=vss}
T {W=0.42+8x0.1 against 0.42, weight 8} 1520 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1450 0 0 {name=M113 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1420 0 1 {name=l225 lab=trimn[3]}
C {lab_pin.sym} 1440 1450 0 0 {name=l226 lab=xn}
C {lab_pin.sym} 1480 1480 0 1 {name=l227 lab=trimn[3]}
C {lab_pin.sym} 1480 1450 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1600 0 0 {name=M114 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1570 0 1 {name=l229 lab=trimp[3]}
C {lab_pin.sym} 1440 1600 0 0 {name=l230 lab=xp}
C {lab_pin.sym} 1480 1630 0 1 {name=l231 lab=trimp[3]}
C {lab_pin.sym} 1480 1600 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1750 0 0 {name=M115 L=0.5 W=1.22 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1720 0 1 {name=l233 lab=trimp[3]}
C {lab_pin.sym} 1440 1750 0 0 {name=l234 lab=xn}
C {lab_pin.sym} 1480 1780 0 1 {name=l235 lab=trimp[3]}
C {lab_pin.sym} 1480 1750 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1300 0 0 {name=M116 L=0.5 W=1.33 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1270 0 1 {name=l237 lab=trimn[4]}
C {lab_pin.sym} 1860 1300 0 0 {name=l238 lab=xp}
C {lab_pin.sym} 1900 1330 0 1 {name=l239 lab=trimn[4]}
C {lab_pin.sym} 1900 1300 0 1 {name=l240 lab=vss}
T {W=1.33, weight 16} 1940 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1450 0 0 {name=M117 L=0.5 W=1.33 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1420 0 1 {name=l241 lab=trimp[4]}
C {lab_pin.sym} 1860 1450 0 0 {name=l242 lab=xn}
C {lab_pin.sym} 1900 1480 0 1 {name=l243 lab=trimp[4]}
C {lab_pin.sym} 1900 1450 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1300 0 0 {name=M118 L=0.5 W=3.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1270 0 1 {name=l245 lab=trimn[5]}
C {lab_pin.sym} 2280 1300 0 0 {name=l246 lab=xp}
C {lab_pin.sym} 2320 1330 0 1 {name=l247 lab=trimn[5]}
C {lab_pin.sym} 2320 1300 0 1 {name=l248 lab=vss}
T {W=3.3, weight 32} 2360 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1450 0 0 {name=M119 L=0.5 W=3.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1420 0 1 {name=l249 lab=trimp[5]}
C {lab_pin.sym} 2280 1450 0 0 {name=l250 lab=xn}
C {lab_pin.sym} 2320 1480 0 1 {name=l251 lab=trimp[5]}
C {lab_pin.sym} 2320 1450 0 1 {name=l252 lab=vss}
