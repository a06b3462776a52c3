v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -600 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 20 -630 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=nr}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
T {bias unit W=4 L=0.5, 10 uA} 60 -620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M2 L=1 W=1 nf=1 mult=208
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l5 lab=nr}
C {lab_pin.sym} 20 -430 0 1 {name=l6 lab=nr}
C {lab_pin.sym} 20 -370 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l8 lab=vss}
T {L=1 units, 208 share 10 uA, 17 make a band step} 60 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=M3 L=1 W=1 nf=1 mult=289
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -400 0 0 {name=l9 lab=nr}
C {lab_pin.sym} 320 -430 0 1 {name=l10 lab=pb}
C {lab_pin.sym} 320 -370 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 320 -400 0 1 {name=l12 lab=vss}
T {floor of 17 steps keeps band spacing under 5.5 %} 360 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -500 0 0 {name=M4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -500 0 0 {name=l13 lab=band[0]}
C {lab_pin.sym} 620 -530 0 1 {name=l14 lab=pb}
C {lab_pin.sym} 620 -470 0 1 {name=l15 lab=bs0}
C {lab_pin.sym} 620 -500 0 1 {name=l16 lab=vss}
T {switch, L=0.5 for low leakage} 660 -520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=M5 L=1 W=1 nf=1 mult=17
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l17 lab=nr}
C {lab_pin.sym} 620 -330 0 1 {name=l18 lab=bs0}
C {lab_pin.sym} 620 -270 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 620 -300 0 1 {name=l20 lab=vss}
T {1 band step} 660 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -500 0 0 {name=M6 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -500 0 0 {name=l21 lab=band[1]}
C {lab_pin.sym} 920 -530 0 1 {name=l22 lab=pb}
C {lab_pin.sym} 920 -470 0 1 {name=l23 lab=bs1}
C {lab_pin.sym} 920 -500 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=M7 L=1 W=1 nf=1 mult=34
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -300 0 0 {name=l25 lab=nr}
C {lab_pin.sym} 920 -330 0 1 {name=l26 lab=bs1}
C {lab_pin.sym} 920 -270 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 920 -300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -500 0 0 {name=M8 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -500 0 0 {name=l29 lab=band[2]}
C {lab_pin.sym} 1220 -530 0 1 {name=l30 lab=pb}
C {lab_pin.sym} 1220 -470 0 1 {name=l31 lab=bs2}
C {lab_pin.sym} 1220 -500 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=M9 L=1 W=1 nf=1 mult=68
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l33 lab=nr}
C {lab_pin.sym} 1220 -330 0 1 {name=l34 lab=bs2}
C {lab_pin.sym} 1220 -270 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1220 -300 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -500 0 0 {name=M10 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -500 0 0 {name=l37 lab=band[3]}
C {lab_pin.sym} 1520 -530 0 1 {name=l38 lab=pb}
C {lab_pin.sym} 1520 -470 0 1 {name=l39 lab=bu}
C {lab_pin.sym} 1520 -500 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=M11 L=1 W=1 nf=1 mult=136
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -300 0 0 {name=l41 lab=nr}
C {lab_pin.sym} 1520 -330 0 1 {name=l42 lab=bu}
C {lab_pin.sym} 1520 -270 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1520 -300 0 1 {name=l44 lab=vss}
T {band[3] scales floor and steps by 25/17} 1560 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -700 0 0 {name=M12 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -700 0 0 {name=l45 lab=band[0]}
C {lab_pin.sym} 1820 -730 0 1 {name=l46 lab=bu0}
C {lab_pin.sym} 1820 -670 0 1 {name=l47 lab=bu}
C {lab_pin.sym} 1820 -700 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=M13 L=1 W=1 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -300 0 0 {name=l49 lab=nr}
C {lab_pin.sym} 1820 -330 0 1 {name=l50 lab=bu0}
C {lab_pin.sym} 1820 -270 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1820 -300 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -700 0 0 {name=M14 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 -700 0 0 {name=l53 lab=band[1]}
C {lab_pin.sym} 2120 -730 0 1 {name=l54 lab=bu1}
C {lab_pin.sym} 2120 -670 0 1 {name=l55 lab=bu}
C {lab_pin.sym} 2120 -700 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -300 0 0 {name=M15 L=1 W=1 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 -300 0 0 {name=l57 lab=nr}
C {lab_pin.sym} 2120 -330 0 1 {name=l58 lab=bu1}
C {lab_pin.sym} 2120 -270 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2120 -300 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -700 0 0 {name=M16 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -700 0 0 {name=l61 lab=band[2]}
C {lab_pin.sym} 2420 -730 0 1 {name=l62 lab=bu2}
C {lab_pin.sym} 2420 -670 0 1 {name=l63 lab=bu}
C {lab_pin.sym} 2420 -700 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -300 0 0 {name=M17 L=1 W=1 nf=1 mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -300 0 0 {name=l65 lab=nr}
C {lab_pin.sym} 2420 -330 0 1 {name=l66 lab=bu2}
C {lab_pin.sym} 2420 -270 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2420 -300 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M18 L=1 W=0.42 nf=1 mult=2700
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l69 lab=pb}
C {lab_pin.sym} 20 -30 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l71 lab=pb}
C {lab_pin.sym} 20 0 0 1 {name=l72 lab=vdd}
T {2700 units carry the band current, so a fine unit is 370 ppm of it} 60 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M19 L=1 W=0.42 nf=1 mult=2700
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l73 lab=pb}
C {lab_pin.sym} 320 -30 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l75 lab=vbn}
C {lab_pin.sym} 320 0 0 1 {name=l76 lab=vdd}
T {band current to vbn, same units} 360 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M20 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l77 lab=pb}
C {lab_pin.sym} 620 -30 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l79 lab=fs0}
C {lab_pin.sym} 620 0 0 1 {name=l80 lab=vdd}
T {fine LSB, weights 1 to 256} 660 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M21 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l81 lab=fine[0]}
C {lab_pin.sym} 620 170 0 1 {name=l82 lab=fs0}
C {lab_pin.sym} 620 230 0 1 {name=l83 lab=vbn}
C {lab_pin.sym} 620 200 0 1 {name=l84 lab=vss}
T {nfet switch at vbn needs no inverted code} 660 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M22 L=1 W=0.42 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l85 lab=pb}
C {lab_pin.sym} 920 -30 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l87 lab=fs1}
C {lab_pin.sym} 920 0 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M23 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l89 lab=fine[1]}
C {lab_pin.sym} 920 170 0 1 {name=l90 lab=fs1}
C {lab_pin.sym} 920 230 0 1 {name=l91 lab=vbn}
C {lab_pin.sym} 920 200 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M24 L=1 W=0.42 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l93 lab=pb}
C {lab_pin.sym} 1220 -30 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l95 lab=fs2}
C {lab_pin.sym} 1220 0 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M25 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l97 lab=fine[2]}
C {lab_pin.sym} 1220 170 0 1 {name=l98 lab=fs2}
C {lab_pin.sym} 1220 230 0 1 {name=l99 lab=vbn}
C {lab_pin.sym} 1220 200 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M26 L=1 W=0.42 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l101 lab=pb}
C {lab_pin.sym} 1520 -30 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l103 lab=fs3}
C {lab_pin.sym} 1520 0 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M27 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=l105 lab=fine[3]}
C {lab_pin.sym} 1520 170 0 1 {name=l106 lab=fs3}
C {lab_pin.sym} 1520 230 0 1 {name=l107 lab=vbn}
C {lab_pin.sym} 1520 200 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M28 L=1 W=0.42 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l109 lab=pb}
C {lab_pin.sym} 1820 -30 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 1820 30 0 1 {name=l111 lab=fs4}
C {lab_pin.sym} 1820 0 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M29 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l113 lab=fine[4]}
C {lab_pin.sym} 1820 170 0 1 {name=l114 lab=fs4}
C {lab_pin.sym} 1820 230 0 1 {name=l115 lab=vbn}
C {lab_pin.sym} 1820 200 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M30 L=1 W=0.42 nf=1 mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l117 lab=pb}
C {lab_pin.sym} 2120 -30 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 2120 30 0 1 {name=l119 lab=fs5}
C {lab_pin.sym} 2120 0 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=M31 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 200 0 0 {name=l121 lab=fine[5]}
C {lab_pin.sym} 2120 170 0 1 {name=l122 lab=fs5}
C {lab_pin.sym} 2120 230 0 1 {name=l123 lab=vbn}
C {lab_pin.sym} 2120 200 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M32 L=1 W=0.42 nf=1 mult=64
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l125 lab=pb}
C {lab_pin.sym} 2420 -30 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 2420 30 0 1 {name=l127 lab=fs6}
C {lab_pin.sym} 2420 0 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=M33 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 200 0 0 {name=l129 lab=fine[6]}
C {lab_pin.sym} 2420 170 0 1 {name=l130 lab=fs6}
C {lab_pin.sym} 2420 230 0 1 {name=l131 lab=vbn}
C {lab_pin.sym} 2420 200 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=M34 L=1 W=0.42 nf=1 mult=128
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 0 0 0 {name=l133 lab=pb}
C {lab_pin.sym} 2720 -30 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 2720 30 0 1 {name=l135 lab=fs7}
C {lab_pin.sym} 2720 0 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=M35 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 200 0 0 {name=l137 lab=fine[7]}
C {lab_pin.sym} 2720 170 0 1 {name=l138 lab=fs7}
C {lab_pin.sym} 2720 230 0 1 {name=l139 lab=vbn}
C {lab_pin.sym} 2720 200 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=M36 L=1 W=0.42 nf=1 mult=256
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 0 0 0 {name=l141 lab=pb}
C {lab_pin.sym} 3020 -30 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 3020 30 0 1 {name=l143 lab=fs8}
C {lab_pin.sym} 3020 0 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=M37 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 200 0 0 {name=l145 lab=fine[8]}
C {lab_pin.sym} 3020 170 0 1 {name=l146 lab=fs8}
C {lab_pin.sym} 3020 230 0 1 {name=l147 lab=vbn}
C {lab_pin.sym} 3020 200 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M38 L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l149 lab=vbn}
C {lab_pin.sym} 20 470 0 1 {name=l150 lab=vbn}
C {lab_pin.sym} 20 530 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l152 lab=vss}
T {one ring nfet starve unit, ring has 4} 60 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M39 L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 500 0 0 {name=l153 lab=vbn}
C {lab_pin.sym} 320 470 0 1 {name=l154 lab=vbp}
C {lab_pin.sym} 320 530 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=M40 L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l157 lab=vbp}
C {lab_pin.sym} 320 270 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 320 330 0 1 {name=l159 lab=vbp}
C {lab_pin.sym} 320 300 0 1 {name=l160 lab=vdd}
T {one ring pfet starve unit, ring has 4} 360 280 0 0 0.15 0.15 {}
C {ipin.sym} -400 20 0 0 {name=p1 lab=band[3:0]}
C {ipin.sym} -400 40 0 0 {name=p2 lab=fine[8:0]}
C {ipin.sym} -400 60 0 0 {name=p3 lab=iref}
C {opin.sym} -400 80 0 0 {name=p4 lab=vbp}
C {opin.sym} -400 100 0 0 {name=p5 lab=vbn}
C {iopin.sym} -400 120 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 140 0 0 {name=p7 lab=vss}
