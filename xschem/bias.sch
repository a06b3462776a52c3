v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -60 0 0 {name=p1 lab=iref}
C {opin.sym} -500 -40 0 0 {name=p2 lab=vbn}
C {opin.sym} -500 -20 0 0 {name=p3 lab=vbp_dac}
C {ipin.sym} -500 0 0 0 {name=p4 lab=en}
C {iopin.sym} -500 20 0 0 {name=p5 lab=vdd}
C {iopin.sym} -500 40 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=ref_mid}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=ref_foot}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=vss}
T {two units take the 20 uA, vref sets the DAC reference only} 110 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M12 L=0.5 W=16 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l43 lab=iref}
C {lab_pin.sym} -20 -200 0 0 {name=l44 lab=iref}
C {lab_pin.sym} 20 -170 0 1 {name=l45 lab=ref_mid}
C {lab_pin.sym} 20 -200 0 1 {name=l46 lab=vss}
T {lvt cascode of M1, wide so that M1 keeps the drain voltage M4 has under M13} 110 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l11 lab=iref}
C {lab_pin.sym} 180 -100 0 0 {name=l12 lab=en}
C {lab_pin.sym} 220 -70 0 1 {name=l13 lab=vref}
C {lab_pin.sym} 220 -100 0 1 {name=l14 lab=vss}
T {pass, no dc current} 310 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l15 lab=vref}
C {lab_pin.sym} 180 100 0 0 {name=l16 lab=enb}
C {lab_pin.sym} 220 130 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l18 lab=vss}
T {holds vref at vss when off} 310 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l19 lab=vref}
C {lab_pin.sym} 400 130 0 0 {name=l20 lab=vss}
T {0.8 pF keeps the DAC reference quiet} 510 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l21 lab=dac_mid}
C {lab_pin.sym} 680 100 0 0 {name=l22 lab=vref}
C {lab_pin.sym} 720 130 0 1 {name=l23 lab=dac_foot}
C {lab_pin.sym} 720 100 0 1 {name=l24 lab=vss}
T {unit, 10 uA, its drain held by M13 instead of following vdd} 810 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 100 0 0 {name=M13 L=0.5 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l47 lab=vbp_dac}
C {lab_pin.sym} 1280 100 0 0 {name=l48 lab=vref}
C {lab_pin.sym} 1320 130 0 1 {name=l49 lab=dac_mid}
C {lab_pin.sym} 1320 100 0 1 {name=l50 lab=vss}
T {lvt cascode of M4 on its own gate holds M4 at 0.21 to 0.24 V, so the DAC reference moves 7 ppm/mV with vdd, not 118} 1410 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=M5 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 680 -100 0 0 {name=l26 lab=vbp_dac}
C {lab_pin.sym} 720 -70 0 1 {name=l27 lab=vbp_dac}
C {lab_pin.sym} 720 -100 0 1 {name=l28 lab=vdd}
T {unit pfet diode} 810 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 980 -100 0 0 {name=l30 lab=en}
C {lab_pin.sym} 1020 -70 0 1 {name=l31 lab=vbp_dac}
C {lab_pin.sym} 1020 -100 0 1 {name=l32 lab=vdd}
T {holds vbp_dac at vdd when off} 1110 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 100 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1000 130 0 0 {name=l34 lab=vbp_dac}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l36 lab=en}
C {lab_pin.sym} 20 330 0 1 {name=l37 lab=enb}
C {lab_pin.sym} 20 300 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l39 lab=enb}
C {lab_pin.sym} -20 420 0 0 {name=l40 lab=en}
C {lab_pin.sym} 20 450 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 20 420 0 1 {name=l42 lab=vss}
T {CTLE BIAS
The CTLE tails take a current set by a res_high_po resistor, the type of the CTLE's loads,
so that the tail current times the load stays put over the resistor corners.} 0 550 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=lM9t lab=vdd}
C {lab_pin.sym} -20 750 0 0 {name=lM9g lab=enb}
C {lab_pin.sym} 20 780 0 1 {name=lM9u lab=rtop}
C {lab_pin.sym} 20 750 0 1 {name=lM9b lab=vdd}
T {switch, 10 mV drop at 20 uA} 110 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=R1
W=0.35
L=49.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 870 0 0 {name=lr1a lab=rtop}
C {lab_pin.sym} 0 930 0 0 {name=lr1b lab=vbn}
C {lab_pin.sym} -20 900 0 0 {name=lr1c lab=vss}
T {about 52k, 20 uA at tt into the diode} 110 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=M10 L=0.5 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1020 0 1 {name=lM10t lab=vbn}
C {lab_pin.sym} -20 1050 0 0 {name=lM10g lab=vbn}
C {lab_pin.sym} 20 1080 0 1 {name=lM10u lab=vss}
C {lab_pin.sym} 20 1050 0 1 {name=lM10b lab=vss}
T {diode, two units like M1, so vbn keeps its level at tt} 110 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1050 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1020 0 1 {name=lM11t lab=vbn}
C {lab_pin.sym} 280 1050 0 0 {name=lM11g lab=enb}
C {lab_pin.sym} 320 1080 0 1 {name=lM11u lab=vss}
C {lab_pin.sym} 320 1050 0 1 {name=lM11b lab=vss}
T {holds vbn at vss when off} 410 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1050 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1020 0 0 {name=lc3a lab=vbn}
C {lab_pin.sym} 600 1080 0 0 {name=lc3b lab=vss}
T {0.8 pF against the tails' kickback} 710 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M14 L=0.15 W=2 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l6g lab=en}
C {lab_pin.sym} 20 120 0 1 {name=l6d lab=ref_foot}
C {lab_pin.sym} 20 180 0 1 {name=l6s lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l6b lab=vss}
T {opens the reference's path when off. In M1's source its gate has the whole supply at every corner, 2 mV at 20 uA, matched by M15} 110 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 250 0 0 {name=l5g lab=en}
C {lab_pin.sym} 720 220 0 1 {name=l5d lab=dac_foot}
C {lab_pin.sym} 720 280 0 1 {name=l5s lab=vss}
C {lab_pin.sym} 720 250 0 1 {name=l5b lab=vss}
T {half of M14 at half its current, so that M4 sees the drop M1 sees} 810 230 0 0 0.2 0.2 {}
