v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 170 {}
B 5 -82.5 7.5 -77.5 12.5 {name=in dir=inout}
L 4 -80 10 -60 10 {}
T {in} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=out dir=inout}
L 4 -80 30 -60 30 {}
T {out} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vref dir=inout}
L 4 -80 50 -60 50 {}
T {vref} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=vbt dir=inout}
L 4 -80 70 -60 70 {}
T {vbt} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=rng0 dir=inout}
L 4 -80 90 -60 90 {}
T {rng0} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=rng1 dir=inout}
L 4 -80 110 -60 110 {}
T {rng1} -55 104 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=vdd dir=inout}
L 4 -80 130 -60 130 {}
T {vdd} -55 124 0 0 0.15 0.15 {}
B 5 -82.5 147.5 -77.5 152.5 {name=vss dir=inout}
L 4 -80 150 -60 150 {}
T {vss} -55 144 0 0 0.15 0.15 {}
T {@symname} -50 180 0 0 0.2 0.2 {}
T {@name} -50 -30 0 0 0.2 0.2 {}
