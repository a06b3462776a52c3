v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname units=@units width=@width length=@length cascode_width=@cascode_width pfet_width=@pfet_width"
template="name=x1 units=1 width=0.5 length=4 cascode_width=0.42 pfet_width=0.42"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=gate dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=cascode dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=bit dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=drain dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=on dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=off dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=vdd dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
T {gate} -55 -26 0 0 0.1 0.1 {}
T {cascode} -55 -6 0 0 0.1 0.1 {}
T {bit} -55 14 0 0 0.1 0.1 {}
T {drain} 55 -6 0 1 0.1 0.1 {}
T {on} 55 -46 0 1 0.1 0.1 {}
T {off} 55 -26 0 1 0.1 0.1 {}
T {vdd} 55 14 0 1 0.1 0.1 {}
T {vss} 55 34 0 1 0.1 0.1 {}
T {@symname} -55 -76 0 0 0.15 0.15 {}
T {@name} -55 64 0 0 0.15 0.15 {}
T {units=@units W=@width L=@length} -55 80 0 0 0.1 0.1 {}
T {cascode @cascode_width pfet @pfet_width} -55 94 0 0 0.1 0.1 {}
