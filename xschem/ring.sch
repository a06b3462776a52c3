v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 L=0.35 W=8 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=vp1}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {starve pfet W=8, the DAC's vbp diode is one unit of it} 60 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M2 L=0.35 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} 20 270 0 1 {name=l6 lab=vn1}
C {lab_pin.sym} 20 330 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l8 lab=vss}
T {starve nfet W=4, the DAC's vbn diode is one unit of it} 60 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -100 0 0 {name=M3 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -100 0 0 {name=l9 lab=ph[4]}
C {lab_pin.sym} -280 -130 0 1 {name=l10 lab=vp1}
C {lab_pin.sym} -280 -70 0 1 {name=l11 lab=ph[0]}
C {lab_pin.sym} -280 -100 0 1 {name=l12 lab=vdd}
T {W=8/4 switches: twice the first ring, so 500 MHz sits mid-band at ss with 10 fF a phase} -240 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 100 0 0 {name=l13 lab=ph[4]}
C {lab_pin.sym} -280 70 0 1 {name=l14 lab=ph[0]}
C {lab_pin.sym} -280 130 0 1 {name=l15 lab=vn1}
C {lab_pin.sym} -280 100 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M5 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l17 lab=ph[9]}
C {lab_pin.sym} 320 -130 0 1 {name=l18 lab=vp1}
C {lab_pin.sym} 320 -70 0 1 {name=l19 lab=ph[5]}
C {lab_pin.sym} 320 -100 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l21 lab=ph[9]}
C {lab_pin.sym} 320 70 0 1 {name=l22 lab=ph[5]}
C {lab_pin.sym} 320 130 0 1 {name=l23 lab=vn1}
C {lab_pin.sym} 320 100 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -100 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -100 0 0 {name=l25 lab=ph[0]}
C {lab_pin.sym} -80 -130 0 1 {name=l26 lab=vp1}
C {lab_pin.sym} -80 -70 0 1 {name=l27 lab=ph[5]}
C {lab_pin.sym} -80 -100 0 1 {name=l28 lab=vdd}
T {latch a quarter of the main inverter keeps x, y complementary} -40 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 100 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 100 0 0 {name=l29 lab=ph[0]}
C {lab_pin.sym} -80 70 0 1 {name=l30 lab=ph[5]}
C {lab_pin.sym} -80 130 0 1 {name=l31 lab=vn1}
C {lab_pin.sym} -80 100 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -100 0 0 {name=l33 lab=ph[5]}
C {lab_pin.sym} 120 -130 0 1 {name=l34 lab=vp1}
C {lab_pin.sym} 120 -70 0 1 {name=l35 lab=ph[0]}
C {lab_pin.sym} 120 -100 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=l37 lab=ph[5]}
C {lab_pin.sym} 120 70 0 1 {name=l38 lab=ph[0]}
C {lab_pin.sym} 120 130 0 1 {name=l39 lab=vn1}
C {lab_pin.sym} 120 100 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M11 L=0.35 W=8 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -300 0 0 {name=l41 lab=vbp}
C {lab_pin.sym} 1420 -330 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1420 -270 0 1 {name=l43 lab=vp2}
C {lab_pin.sym} 1420 -300 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M12 L=0.35 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 300 0 0 {name=l45 lab=vbn}
C {lab_pin.sym} 1420 270 0 1 {name=l46 lab=vn2}
C {lab_pin.sym} 1420 330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1420 300 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=M13 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -100 0 0 {name=l49 lab=ph[0]}
C {lab_pin.sym} 1120 -130 0 1 {name=l50 lab=vp2}
C {lab_pin.sym} 1120 -70 0 1 {name=l51 lab=ph[6]}
C {lab_pin.sym} 1120 -100 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 100 0 0 {name=l53 lab=ph[0]}
C {lab_pin.sym} 1120 70 0 1 {name=l54 lab=ph[6]}
C {lab_pin.sym} 1120 130 0 1 {name=l55 lab=vn2}
C {lab_pin.sym} 1120 100 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -100 0 0 {name=M15 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -100 0 0 {name=l57 lab=ph[5]}
C {lab_pin.sym} 1720 -130 0 1 {name=l58 lab=vp2}
C {lab_pin.sym} 1720 -70 0 1 {name=l59 lab=ph[1]}
C {lab_pin.sym} 1720 -100 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=M16 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 100 0 0 {name=l61 lab=ph[5]}
C {lab_pin.sym} 1720 70 0 1 {name=l62 lab=ph[1]}
C {lab_pin.sym} 1720 130 0 1 {name=l63 lab=vn2}
C {lab_pin.sym} 1720 100 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -100 0 0 {name=l65 lab=ph[6]}
C {lab_pin.sym} 1320 -130 0 1 {name=l66 lab=vp2}
C {lab_pin.sym} 1320 -70 0 1 {name=l67 lab=ph[1]}
C {lab_pin.sym} 1320 -100 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 100 0 0 {name=l69 lab=ph[6]}
C {lab_pin.sym} 1320 70 0 1 {name=l70 lab=ph[1]}
C {lab_pin.sym} 1320 130 0 1 {name=l71 lab=vn2}
C {lab_pin.sym} 1320 100 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -100 0 0 {name=l73 lab=ph[1]}
C {lab_pin.sym} 1520 -130 0 1 {name=l74 lab=vp2}
C {lab_pin.sym} 1520 -70 0 1 {name=l75 lab=ph[6]}
C {lab_pin.sym} 1520 -100 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 100 0 0 {name=l77 lab=ph[1]}
C {lab_pin.sym} 1520 70 0 1 {name=l78 lab=ph[6]}
C {lab_pin.sym} 1520 130 0 1 {name=l79 lab=vn2}
C {lab_pin.sym} 1520 100 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -300 0 0 {name=M21 L=0.35 W=8 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 -300 0 0 {name=l81 lab=vbp}
C {lab_pin.sym} 2820 -330 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 2820 -270 0 1 {name=l83 lab=vp3}
C {lab_pin.sym} 2820 -300 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=M22 L=0.35 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 300 0 0 {name=l85 lab=vbn}
C {lab_pin.sym} 2820 270 0 1 {name=l86 lab=vn3}
C {lab_pin.sym} 2820 330 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2820 300 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -100 0 0 {name=M23 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 -100 0 0 {name=l89 lab=ph[6]}
C {lab_pin.sym} 2520 -130 0 1 {name=l90 lab=vp3}
C {lab_pin.sym} 2520 -70 0 1 {name=l91 lab=ph[2]}
C {lab_pin.sym} 2520 -100 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 100 0 0 {name=M24 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 100 0 0 {name=l93 lab=ph[6]}
C {lab_pin.sym} 2520 70 0 1 {name=l94 lab=ph[2]}
C {lab_pin.sym} 2520 130 0 1 {name=l95 lab=vn3}
C {lab_pin.sym} 2520 100 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -100 0 0 {name=M25 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 -100 0 0 {name=l97 lab=ph[1]}
C {lab_pin.sym} 3120 -130 0 1 {name=l98 lab=vp3}
C {lab_pin.sym} 3120 -70 0 1 {name=l99 lab=ph[7]}
C {lab_pin.sym} 3120 -100 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 100 0 0 {name=M26 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 100 0 0 {name=l101 lab=ph[1]}
C {lab_pin.sym} 3120 70 0 1 {name=l102 lab=ph[7]}
C {lab_pin.sym} 3120 130 0 1 {name=l103 lab=vn3}
C {lab_pin.sym} 3120 100 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -100 0 0 {name=M27 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 -100 0 0 {name=l105 lab=ph[2]}
C {lab_pin.sym} 2720 -130 0 1 {name=l106 lab=vp3}
C {lab_pin.sym} 2720 -70 0 1 {name=l107 lab=ph[7]}
C {lab_pin.sym} 2720 -100 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 100 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 100 0 0 {name=l109 lab=ph[2]}
C {lab_pin.sym} 2720 70 0 1 {name=l110 lab=ph[7]}
C {lab_pin.sym} 2720 130 0 1 {name=l111 lab=vn3}
C {lab_pin.sym} 2720 100 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -100 0 0 {name=M29 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 -100 0 0 {name=l113 lab=ph[7]}
C {lab_pin.sym} 2920 -130 0 1 {name=l114 lab=vp3}
C {lab_pin.sym} 2920 -70 0 1 {name=l115 lab=ph[2]}
C {lab_pin.sym} 2920 -100 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 100 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 100 0 0 {name=l117 lab=ph[7]}
C {lab_pin.sym} 2920 70 0 1 {name=l118 lab=ph[2]}
C {lab_pin.sym} 2920 130 0 1 {name=l119 lab=vn3}
C {lab_pin.sym} 2920 100 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -300 0 0 {name=M31 L=0.35 W=8 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 -300 0 0 {name=l121 lab=vbp}
C {lab_pin.sym} 4220 -330 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 4220 -270 0 1 {name=l123 lab=vp4}
C {lab_pin.sym} 4220 -300 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 300 0 0 {name=M32 L=0.35 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 300 0 0 {name=l125 lab=vbn}
C {lab_pin.sym} 4220 270 0 1 {name=l126 lab=vn4}
C {lab_pin.sym} 4220 330 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 4220 300 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -100 0 0 {name=M33 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 -100 0 0 {name=l129 lab=ph[2]}
C {lab_pin.sym} 3920 -130 0 1 {name=l130 lab=vp4}
C {lab_pin.sym} 3920 -70 0 1 {name=l131 lab=ph[8]}
C {lab_pin.sym} 3920 -100 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3900 100 0 0 {name=M34 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3880 100 0 0 {name=l133 lab=ph[2]}
C {lab_pin.sym} 3920 70 0 1 {name=l134 lab=ph[8]}
C {lab_pin.sym} 3920 130 0 1 {name=l135 lab=vn4}
C {lab_pin.sym} 3920 100 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -100 0 0 {name=M35 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4480 -100 0 0 {name=l137 lab=ph[7]}
C {lab_pin.sym} 4520 -130 0 1 {name=l138 lab=vp4}
C {lab_pin.sym} 4520 -70 0 1 {name=l139 lab=ph[3]}
C {lab_pin.sym} 4520 -100 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4500 100 0 0 {name=M36 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4480 100 0 0 {name=l141 lab=ph[7]}
C {lab_pin.sym} 4520 70 0 1 {name=l142 lab=ph[3]}
C {lab_pin.sym} 4520 130 0 1 {name=l143 lab=vn4}
C {lab_pin.sym} 4520 100 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -100 0 0 {name=M37 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4080 -100 0 0 {name=l145 lab=ph[8]}
C {lab_pin.sym} 4120 -130 0 1 {name=l146 lab=vp4}
C {lab_pin.sym} 4120 -70 0 1 {name=l147 lab=ph[3]}
C {lab_pin.sym} 4120 -100 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4100 100 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4080 100 0 0 {name=l149 lab=ph[8]}
C {lab_pin.sym} 4120 70 0 1 {name=l150 lab=ph[3]}
C {lab_pin.sym} 4120 130 0 1 {name=l151 lab=vn4}
C {lab_pin.sym} 4120 100 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -100 0 0 {name=M39 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4280 -100 0 0 {name=l153 lab=ph[3]}
C {lab_pin.sym} 4320 -130 0 1 {name=l154 lab=vp4}
C {lab_pin.sym} 4320 -70 0 1 {name=l155 lab=ph[8]}
C {lab_pin.sym} 4320 -100 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4300 100 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4280 100 0 0 {name=l157 lab=ph[3]}
C {lab_pin.sym} 4320 70 0 1 {name=l158 lab=ph[8]}
C {lab_pin.sym} 4320 130 0 1 {name=l159 lab=vn4}
C {lab_pin.sym} 4320 100 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5600 -300 0 0 {name=M41 L=0.35 W=8 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5580 -300 0 0 {name=l161 lab=vbp}
C {lab_pin.sym} 5620 -330 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 5620 -270 0 1 {name=l163 lab=vp5}
C {lab_pin.sym} 5620 -300 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5600 300 0 0 {name=M42 L=0.35 W=4 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5580 300 0 0 {name=l165 lab=vbn}
C {lab_pin.sym} 5620 270 0 1 {name=l166 lab=vn5}
C {lab_pin.sym} 5620 330 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 5620 300 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5300 -100 0 0 {name=M43 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5280 -100 0 0 {name=l169 lab=ph[8]}
C {lab_pin.sym} 5320 -130 0 1 {name=l170 lab=vp5}
C {lab_pin.sym} 5320 -70 0 1 {name=l171 lab=ph[4]}
C {lab_pin.sym} 5320 -100 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5300 100 0 0 {name=M44 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5280 100 0 0 {name=l173 lab=ph[8]}
C {lab_pin.sym} 5320 70 0 1 {name=l174 lab=ph[4]}
C {lab_pin.sym} 5320 130 0 1 {name=l175 lab=vn5}
C {lab_pin.sym} 5320 100 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5900 -100 0 0 {name=M45 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5880 -100 0 0 {name=l177 lab=ph[3]}
C {lab_pin.sym} 5920 -130 0 1 {name=l178 lab=vp5}
C {lab_pin.sym} 5920 -70 0 1 {name=l179 lab=ph[9]}
C {lab_pin.sym} 5920 -100 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5900 100 0 0 {name=M46 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5880 100 0 0 {name=l181 lab=ph[3]}
C {lab_pin.sym} 5920 70 0 1 {name=l182 lab=ph[9]}
C {lab_pin.sym} 5920 130 0 1 {name=l183 lab=vn5}
C {lab_pin.sym} 5920 100 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5500 -100 0 0 {name=M47 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5480 -100 0 0 {name=l185 lab=ph[4]}
C {lab_pin.sym} 5520 -130 0 1 {name=l186 lab=vp5}
C {lab_pin.sym} 5520 -70 0 1 {name=l187 lab=ph[9]}
C {lab_pin.sym} 5520 -100 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5500 100 0 0 {name=M48 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5480 100 0 0 {name=l189 lab=ph[4]}
C {lab_pin.sym} 5520 70 0 1 {name=l190 lab=ph[9]}
C {lab_pin.sym} 5520 130 0 1 {name=l191 lab=vn5}
C {lab_pin.sym} 5520 100 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5700 -100 0 0 {name=M49 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5680 -100 0 0 {name=l193 lab=ph[9]}
C {lab_pin.sym} 5720 -130 0 1 {name=l194 lab=vp5}
C {lab_pin.sym} 5720 -70 0 1 {name=l195 lab=ph[4]}
C {lab_pin.sym} 5720 -100 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5700 100 0 0 {name=M50 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5680 100 0 0 {name=l197 lab=ph[9]}
C {lab_pin.sym} 5720 70 0 1 {name=l198 lab=ph[4]}
C {lab_pin.sym} 5720 130 0 1 {name=l199 lab=vn5}
C {lab_pin.sym} 5720 100 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -800 600 0 0 {name=M51 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -820 600 0 0 {name=l201 lab=en}
C {lab_pin.sym} -780 570 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} -780 630 0 1 {name=l203 lab=enb}
C {lab_pin.sym} -780 600 0 1 {name=l204 lab=vdd}
T {enable inverter, minimum size} -740 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 800 0 0 {name=M52 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -820 800 0 0 {name=l205 lab=en}
C {lab_pin.sym} -780 770 0 1 {name=l206 lab=enb}
C {lab_pin.sym} -780 830 0 1 {name=l207 lab=vss}
C {lab_pin.sym} -780 800 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -500 700 0 0 {name=M53 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -520 700 0 0 {name=l209 lab=enb}
C {lab_pin.sym} -480 670 0 1 {name=l210 lab=ph[0]}
C {lab_pin.sym} -480 730 0 1 {name=l211 lab=vss}
C {lab_pin.sym} -480 700 0 1 {name=l212 lab=vss}
T {clamp beats a starved stage: en low holds ph0 low, ph5 high} -440 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 700 0 0 {name=M54 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 700 0 0 {name=l213 lab=en}
C {lab_pin.sym} -180 670 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} -180 730 0 1 {name=l215 lab=ph[5]}
C {lab_pin.sym} -180 700 0 1 {name=l216 lab=vdd}
C {ipin.sym} -400 20 0 0 {name=p1 lab=vbp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vbn}
C {ipin.sym} -400 60 0 0 {name=p3 lab=en}
C {opin.sym} -400 80 0 0 {name=p4 lab=ph[9:0]}
C {iopin.sym} -400 100 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p6 lab=vss}
