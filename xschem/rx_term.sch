v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -40 0 0 {name=p1 lab=padp}
C {iopin.sym} -400 -20 0 0 {name=p2 lab=padn}
C {iopin.sym} -400 0 0 0 {name=p3 lab=vcm}
C {ipin.sym} -400 10 0 0 {name=p6 lab=on}
C {iopin.sym} -400 20 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R1
W=5
L=1.8
model=res_high_po
spiceprefix=X
mult=4}
C {lab_pin.sym} 0 -230 0 0 {name=l6 lab=padp}
C {lab_pin.sym} 0 -170 0 0 {name=l7 lab=vcm}
C {lab_pin.sym} -20 -200 0 0 {name=l8 lab=vss}
T {4 x W=5 L=1.8, 50.0 ohm with heads at tt} 110 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R2
W=5
L=1.8
model=res_high_po
spiceprefix=X
mult=4}
C {lab_pin.sym} 0 -30 0 0 {name=l9 lab=padn}
C {lab_pin.sym} 0 30 0 0 {name=l10 lab=vcm}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 400 -200 0 0 {name=R3
W=1
L=4
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -230 0 0 {name=l12 lab=top}
C {lab_pin.sym} 400 -170 0 0 {name=l13 lab=vcm}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=vss}
T {8.4k over 21.6k with M1 and M2 sets vcm 1.29 V at 60 uA} 510 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 400 0 0 0 {name=R4
W=1
L=10.2
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l15 lab=vcm}
C {lab_pin.sym} 400 30 0 0 {name=l16 lab=bottom}
C {lab_pin.sym} 380 0 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l18 lab=vcm}
C {lab_pin.sym} 400 230 0 0 {name=l19 lab=vss}
T {3.6 pF, 21 ns with the divider} 510 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 800 -200 0 0 {name=D1
model=diode_pd2nw_05v5
area=40
perim=84
spiceprefix=X
}
C {lab_pin.sym} 800 -170 0 0 {name=l20 lab=padp}
C {lab_pin.sym} 800 -230 0 0 {name=l21 lab=vdd}
T {2 strips 1 x 20 um, 84 um edge, 30 fF} 910 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 800 0 0 0 {name=D2
model=diode_pw2nd_05v5
area=40
perim=84
spiceprefix=X
}
C {lab_pin.sym} 800 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 800 -30 0 0 {name=l23 lab=padp}
C {sky130_fd_pr/diode.sym} 1100 -200 0 0 {name=D3
model=diode_pd2nw_05v5
area=40
perim=84
spiceprefix=X
}
C {lab_pin.sym} 1100 -170 0 0 {name=l24 lab=padn}
C {lab_pin.sym} 1100 -230 0 0 {name=l25 lab=vdd}
C {sky130_fd_pr/diode.sym} 1100 0 0 0 {name=D4
model=diode_pw2nd_05v5
area=40
perim=84
spiceprefix=X
}
C {lab_pin.sym} 1100 30 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1100 -30 0 0 {name=l27 lab=padn}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l32 lab=on}
C {lab_pin.sym} 1420 -30 0 1 {name=l33 lab=bottom}
C {lab_pin.sym} 1420 30 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l35 lab=vss}
T {W=4, a drop of about 14 mV that raises vcm about 4 mV. Off in pd, with M1} 1510 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M1 L=0.15 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -200 0 0 {name=l36 lab=off}
C {lab_pin.sym} 1420 -230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1420 -170 0 1 {name=l38 lab=top}
C {lab_pin.sym} 1420 -200 0 1 {name=l39 lab=vdd}
T {W=16, a drop of about 15 mV at 60 uA. Off in pd, so no path from vdd to vss remains and vcm rests on the couplings} 1510 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l40 lab=on}
C {lab_pin.sym} 1420 170 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1420 230 0 1 {name=l42 lab=off}
C {lab_pin.sym} 1420 200 0 1 {name=l43 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 300 0 0 {name=l44 lab=on}
C {lab_pin.sym} 1420 270 0 1 {name=l45 lab=off}
C {lab_pin.sym} 1420 330 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1420 300 0 1 {name=l47 lab=vss}
T {inverter for M1's gate, near minimum: it drives 24 fF and switches only at pd} 1510 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1900 -200 0 0 {name=R5
W=1
L=244
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1900 -230 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1900 -170 0 0 {name=l49 lab=vcm}
C {lab_pin.sym} 1880 -200 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1900 0 0 0 {name=R6
W=1
L=612
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l51 lab=vcm}
C {lab_pin.sym} 1900 30 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1880 0 0 0 {name=l53 lab=vss}
T {keeper, always on: 517k over 1.30M, 1.0 uA at tt. W=1 like R3 and R4, lengths set so that vcm in pd lies 0.8, 3.2 and 1.6 mV above its run value at tt, ss and ff} 2010 -220 0 0 0.2 0.2 {}
T {holds vcm through pd against the pads' diode and switch leakage, 370k into 200 nF} 2010 -20 0 0 0.2 0.2 {}
