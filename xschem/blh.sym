v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 130 {}
B 5 -82.5 7.5 -77.5 12.5 {name=sh dir=inout}
L 4 -80 10 -60 10 {}
T {sh} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vg dir=inout}
L 4 -80 30 -60 30 {}
T {vg} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vref dir=inout}
L 4 -80 50 -60 50 {}
T {vref} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=ib dir=inout}
L 4 -80 70 -60 70 {}
T {ib} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=vdd dir=inout}
L 4 -80 90 -60 90 {}
T {vdd} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=vss dir=inout}
L 4 -80 110 -60 110 {}
T {vss} -55 104 0 0 0.15 0.15 {}
T {@symname} -50 140 0 0 0.2 0.2 {}
T {@name} -50 -30 0 0 0.2 0.2 {}
