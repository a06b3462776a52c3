v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=sb}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=top}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {self-biased tails, no bias port needed} 60 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M2 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l5 lab=sb}
C {lab_pin.sym} 20 270 0 1 {name=l6 lab=bot}
C {lab_pin.sym} 20 330 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 -100 0 0 {name=M3 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -100 0 0 {name=l9 lab=inp}
C {lab_pin.sym} -180 -130 0 1 {name=l10 lab=top}
C {lab_pin.sym} -180 -70 0 1 {name=l11 lab=sb}
C {lab_pin.sym} -180 -100 0 1 {name=l12 lab=vdd}
T {W=1/0.5 inputs, small load on the ring} -140 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 100 0 0 {name=l13 lab=inp}
C {lab_pin.sym} -180 70 0 1 {name=l14 lab=sb}
C {lab_pin.sym} -180 130 0 1 {name=l15 lab=bot}
C {lab_pin.sym} -180 100 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M5 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l17 lab=inn}
C {lab_pin.sym} 220 -130 0 1 {name=l18 lab=top}
C {lab_pin.sym} 220 -70 0 1 {name=l19 lab=o1}
C {lab_pin.sym} 220 -100 0 1 {name=l20 lab=vdd}
T {output half, o1 follows inp} 260 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l21 lab=inn}
C {lab_pin.sym} 220 70 0 1 {name=l22 lab=o1}
C {lab_pin.sym} 220 130 0 1 {name=l23 lab=bot}
C {lab_pin.sym} 220 100 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l25 lab=o1}
C {lab_pin.sym} 620 -130 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 620 -70 0 1 {name=l27 lab=o2}
C {lab_pin.sym} 620 -100 0 1 {name=l28 lab=vdd}
T {restores o1 to CMOS levels and switches with on low too, so that o1, and through it the ring, sees one load off and on} 660 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M8 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l29 lab=o1}
C {lab_pin.sym} 620 70 0 1 {name=l30 lab=o2}
C {lab_pin.sym} 620 130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l32 lab=vss}
T {W=0.64 for the doubled gate of M9, which brings the duty near 50 %} 660 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M9 L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -100 0 0 {name=l33 lab=o2}
C {lab_pin.sym} 920 -130 0 1 {name=l34 lab=mid}
C {lab_pin.sym} 920 -70 0 1 {name=l35 lab=out}
C {lab_pin.sym} 920 -100 0 1 {name=l36 lab=vdd}
T {W=4 in series with M15 pulls up like 2 alone, for a 15 fF clock load} 960 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M10 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=l37 lab=o2}
C {lab_pin.sym} 920 70 0 1 {name=l38 lab=out}
C {lab_pin.sym} 920 130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -250 0 0 {name=M15 L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -250 0 0 {name=l41 lab=off}
C {lab_pin.sym} 920 -280 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 920 -220 0 1 {name=l43 lab=mid}
C {lab_pin.sym} 920 -250 0 1 {name=l44 lab=vdd}
T {on low cuts out's pull-up} 960 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 250 0 0 {name=l45 lab=off}
C {lab_pin.sym} 920 220 0 1 {name=l46 lab=out}
C {lab_pin.sym} 920 280 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 920 250 0 1 {name=l48 lab=vss}
T {holds out low when off} 960 230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l49 lab=on}
C {lab_pin.sym} 1220 -130 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1220 -70 0 1 {name=l51 lab=off}
C {lab_pin.sym} 1220 -100 0 1 {name=l52 lab=vdd}
T {off, the complement of on} 1260 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l53 lab=on}
C {lab_pin.sym} 1220 70 0 1 {name=l54 lab=off}
C {lab_pin.sym} 1220 130 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l56 lab=vss}
C {ipin.sym} -400 20 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 50 0 0 {name=p6 lab=on}
C {opin.sym} -400 60 0 0 {name=p3 lab=out}
C {iopin.sym} -400 80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 100 0 0 {name=p5 lab=vss}
