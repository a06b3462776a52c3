v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname pfet_width=@pfet_width"
template="name=x1 pfet_width=0.42"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=bit dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=n_in dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=n_out dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=p_in dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=p_out dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=vdd dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
T {bit} -55 -46 0 0 0.1 0.1 {}
T {n_in} -55 -26 0 0 0.1 0.1 {}
T {p_in} -55 14 0 0 0.1 0.1 {}
T {n_out} 55 -46 0 1 0.1 0.1 {}
T {p_out} 55 -26 0 1 0.1 0.1 {}
T {vdd} 55 14 0 1 0.1 0.1 {}
T {vss} 55 34 0 1 0.1 0.1 {}
T {@symname} -55 -76 0 0 0.15 0.15 {}
T {@name} -55 64 0 0 0.15 0.15 {}
T {pfet @pfet_width} -55 80 0 0 0.1 0.1 {}
