v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STEERING PAIR} -400 -200 0 0 0.3 0.3 {}
T {The nfet and the pfet share the gate bit and nothing else. The nfet passes on-current toward the summing diode and the pfet dump current toward its dump,
so each chain keeps on-current in nfets alone and dump current in pfets alone.} -400 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 0 0 0 {name=M1 L=0.18 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -220 0 0 0 {name=l1 lab=bit}
C {lab_pin.sym} -180 -30 0 1 {name=l2 lab=n_out}
C {lab_pin.sym} -180 30 0 1 {name=l3 lab=n_in}
C {lab_pin.sym} -180 0 0 1 {name=l4 lab=vss}
T {lvt, on with bit set. L 0.18, since 0.15 stalled the operating points at ff and -40 C} -380 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M2 L=0.35 W='pfet_width' nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=bit}
C {lab_pin.sym} 220 -30 0 1 {name=l6 lab=p_out}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=p_in}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
T {lvt, on with bit clear. L 0.35 is its shortest. W is 1 um a uA of the dumped current
times the pfets in series on its longest branch, and at least 0.42} 260 -70 0 0 0.15 0.15 {}
C {ipin.sym} -400 140 0 0 {name=p1 lab=bit}
C {iopin.sym} -400 160 0 0 {name=p2 lab=n_in}
C {iopin.sym} -400 180 0 0 {name=p3 lab=n_out}
C {iopin.sym} -400 200 0 0 {name=p4 lab=p_in}
C {iopin.sym} -400 220 0 0 {name=p5 lab=p_out}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 260 0 0 {name=p7 lab=vss}
