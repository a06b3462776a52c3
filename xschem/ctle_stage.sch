v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -80 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -60 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -40 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -20 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 0 0 0 {name=p5 lab=vbn}
C {ipin.sym} -600 20 0 0 {name=p6 lab=en}
C {iopin.sym} -600 40 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 60 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R1
W=2
L=1.75
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -330 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l10 lab=outp}
C {lab_pin.sym} -20 -300 0 0 {name=l11 lab=vss}
T {about 490 ohm, sets the swing within 300 to 600 mVppd over the kit corners} 110 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=R2
W=2
L=1.75
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -330 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 300 -270 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 280 -300 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l15 lab=outn}
C {lab_pin.sym} -20 -100 0 0 {name=l16 lab=inp}
C {lab_pin.sym} 20 -70 0 1 {name=l17 lab=sp}
C {lab_pin.sym} 20 -100 0 1 {name=l18 lab=vss}
T {W=16, gm 8 mS at 575 uA} 110 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M2 L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l19 lab=outp}
C {lab_pin.sym} 280 -100 0 0 {name=l20 lab=inn}
C {lab_pin.sym} 320 -70 0 1 {name=l21 lab=sn}
C {lab_pin.sym} 320 -100 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 150 50 0 0 {name=R3
W=1
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 150 20 0 0 {name=l23 lab=sp}
C {lab_pin.sym} 150 80 0 0 {name=l24 lab=sn}
C {lab_pin.sym} 130 50 0 0 {name=l25 lab=vss}
T {1.0k sets DC gain near -3.5 dB a stage} 260 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 200 0 0 {name=C1 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 170 0 0 {name=l26 lab=sp}
C {lab_pin.sym} 150 230 0 0 {name=l27 lab=sn}
T {1.01 pF, zero near 155 MHz. The boost spans 13.4 to 16.7 dB over the kit corners} 260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=M3 L=0.5 W=2 nf=1 mult=60
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l28 lab=sp}
C {lab_pin.sym} -20 350 0 0 {name=l29 lab=vtail}
C {lab_pin.sym} 20 380 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 20 350 0 1 {name=l31 lab=vss}
T {60 units, 575 uA a side at Vds 0.35} 110 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 350 0 0 {name=M4 L=0.5 W=2 nf=1 mult=60
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 320 0 1 {name=l32 lab=sn}
C {lab_pin.sym} 280 350 0 0 {name=l33 lab=vtail}
C {lab_pin.sym} 320 380 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 320 350 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 220 0 1 {name=l36 lab=vbn}
C {lab_pin.sym} 680 250 0 0 {name=l37 lab=en}
C {lab_pin.sym} 720 280 0 1 {name=l38 lab=vtail}
C {lab_pin.sym} 720 250 0 1 {name=l39 lab=vss}
T {pass, no dc current} 810 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 450 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 420 0 1 {name=l40 lab=vtail}
C {lab_pin.sym} 680 450 0 0 {name=l41 lab=enb}
C {lab_pin.sym} 720 480 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 720 450 0 1 {name=l43 lab=vss}
T {pulls the tail gates to vss when off} 810 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 250 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 980 250 0 0 {name=l45 lab=en}
C {lab_pin.sym} 1020 280 0 1 {name=l46 lab=enb}
C {lab_pin.sym} 1020 250 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 370 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 340 0 1 {name=l48 lab=enb}
C {lab_pin.sym} 980 370 0 0 {name=l49 lab=en}
C {lab_pin.sym} 1020 400 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1020 370 0 1 {name=l51 lab=vss}
