v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L='length' W='width' nf=1 mult='units'
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l1 lab=gate}
C {lab_pin.sym} 20 170 0 1 {name=l2 lab=low}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
T {the reference's unit size, units in parallel as one device so that mismatch draws once for the array} 60 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 L=0.5 W='cascode_width' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=cascode}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=drain}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=low}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {W is 0.25 um a uA of the unit's current and at least 0.42, for about 0.1 V over threshold} 60 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -250 0 0 {name=M3 L=0.18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -220 -250 0 0 {name=l9 lab=bit}
C {lab_pin.sym} -180 -280 0 1 {name=l10 lab=on}
C {lab_pin.sym} -180 -220 0 1 {name=l11 lab=drain}
C {lab_pin.sym} -180 -250 0 1 {name=l12 lab=vss}
T {lvt, on with bit set. L 0.18, since 0.15 stalled the operating points at ff and -40 C} -380 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -250 0 0 {name=M4 L=0.35 W='pfet_width' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -250 0 0 {name=l13 lab=bit}
C {lab_pin.sym} 220 -280 0 1 {name=l14 lab=off}
C {lab_pin.sym} 220 -220 0 1 {name=l15 lab=drain}
C {lab_pin.sym} 220 -250 0 1 {name=l16 lab=vdd}
T {lvt, on with bit clear. L 0.35 is its shortest. W is 1 um a uA of the unit's current
times the pfets in series on its longest branch, and at least 0.42} 260 -320 0 0 0.15 0.15 {}
T {STEERING PAIR} -400 -560 0 0 0.3 0.3 {}
T {The unit's first pair starts both of its chains at the cascode drain, which is a pin so that later pairs can start there too.} -400 -440 0 0 0.15 0.15 {}
T {Both switches are off for a few tens of ps of each 100 ps edge, since the nfet needs about 1.15 V of gate and the pfet under 0.3 V, and the cascode's drain holds the current meanwhile.
We keep this break before make because inverters for make before break made the operating point sweep ten times slower.} -400 -510 0 0 0.15 0.15 {}
T {UNIT AND CASCODE} -400 -80 0 0 0.3 0.3 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=gate}
C {ipin.sym} -400 60 0 0 {name=p2 lab=cascode}
C {ipin.sym} -400 80 0 0 {name=p3 lab=bit}
C {iopin.sym} -400 100 0 0 {name=p4 lab=drain}
C {iopin.sym} -400 120 0 0 {name=p5 lab=on}
C {iopin.sym} -400 140 0 0 {name=p6 lab=off}
C {iopin.sym} -400 160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 180 0 0 {name=p8 lab=vss}
