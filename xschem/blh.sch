v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {blh  baseline holder: sinks the copies' share of the leakage from vg, so that sh stays at vref_sh} 100 -140 0 0 0.5 0.5 {}
C {iopin.sym} 100 440 0 1 {name=p1 lab=sh}
C {iopin.sym} 3200 440 0 0 {name=p2 lab=vg}
C {iopin.sym} 100 200 0 1 {name=p3 lab=vref}
C {iopin.sym} 100 120 0 1 {name=p4 lab=ib}
C {iopin.sym} 100 0 0 1 {name=p5 lab=vdd}
C {iopin.sym} 100 1000 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 700 0 0 {name=Mt
L=20
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8
spiceprefix=X
}
T {OTA tail on the shaper amplifier's 10 uA line
(W 4 L 1): 1/80, ~0.15 uA} 1280 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 560 0 1 {name=M1
L=2
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8
spiceprefix=X
}
T {pair, weak inversion; 4 um2 hold the
offset, which is the baseline's, to ~3
mV sigma} 1460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 560 0 0 {name=M2
L=2
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8
spiceprefix=X
}
T {pair, at sh through the filter Rf, Cf} 880 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 300 0 1 {name=Mpa
L=2
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
T {diode of the vref side; lvt, so that the
pair keeps its V_DS with vref_sh at 1.30
V and -30 C (review J4)} 1480 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 300 0 0 {name=Mpb
L=2
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
T {diode of the sh side} 880 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 300 0 0 {name=Mpao
L=4
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
T {1/8 of the vref side, up into vc: the OTA's gm is
a fraction of the pair's, and vc is driven from
mirrors, so sh at the supply still pulls it down} 1720 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 300 0 1 {name=Mpbo
L=4
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
T {1/8 of the sh side} 700 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 860 0 1 {name=Mnb
L=4
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8
spiceprefix=X
}
T {mirror diode} 700 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 860 0 0 {name=Mno
L=4
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8
spiceprefix=X
}
T {down out of vc} 1720 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 560 0 0 {name=Ms
L=1
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8
spiceprefix=X
}
T {sink from vg: carries ten times the
leakage, up to ~2 uA in range 3} 2280 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2260 700 0 0 {name=Rs
W=0.35
L=165
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {~150 kohm: the sink's gm stays
near 1/Rs (2 to 5 uS) from 0.1 to
2.5 uA, and with it the loop's
crossover} 2380 665 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 700 0 0 {name=Ci model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
T {3.6 pF integrates the OTA's current: the loop
crosses over at 5 to 13 kHz (10 to 30 nA),
with 88 to 91 deg, 1/500 of the shaping, so a
hit moves the baseline by a few tenths of a %
of its peak} 1880 760 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_0p35.sym} 400 500 0 0 {name=Rf
W=0.35
L=330
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {~300 kohm: without it the pair's gate loads
the shaper's output at the shaping
frequencies (ENC +3 % at ss, 70 C, 1.62 V,
passives low)} 160 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 620 0 0 {name=Cf model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF: the filter's pole, ~3e6 rad/s,
is 40 times the holder's crossover} 620 680 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2580 560 0 0 {name=Mbf
L=20
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8
spiceprefix=X
}
T {floor bias, a fixed ~0.15 uA on the 10 uA
line, apart from the OTA so that hits do not
move the floor (review J2)} 2620 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 300 0 1 {name=Mpf
L=2
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
T {its diode} 2450 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2920 300 0 0 {name=Mpfo
L=8
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
T {1/16, ~10 to 25 nA into the floor's two diodes} 2960 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2920 640 0 0 {name=Md2
L=1
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8
spiceprefix=X
}
T {upper diode: one V_GS above the floor} 3100 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2920 800 0 0 {name=Md1
L=1
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=2 m=2
model=nfet_01v8
spiceprefix=X
}
T {lower diode, twice the sink: the floor is vc where
the sink carries half this current, ~5 to 12 nA} 3100 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 420 0 0 {name=Mch
L=12
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8
spiceprefix=X
}
T {floor follower, open loop (review J1): at
power-up it charges vc to within ~0.1 V of the
floor in microseconds; 1/110 of Md2, so that
above the floor it leaks far less than the OTA's
output conductance} 2020 230 0 0 0.2 0.2 {}
N 100 0 840 0 {lab=vdd}
N 840 0 1120 0 {lab=vdd}
N 1120 0 1400 0 {lab=vdd}
N 1400 0 1700 0 {lab=vdd}
N 1700 0 2000 0 {lab=vdd}
N 2000 0 2600 0 {lab=vdd}
N 2600 0 2940 0 {lab=vdd}
N 100 1000 600 1000 {lab=vss}
N 600 1000 840 1000 {lab=vss}
N 840 1000 1260 1000 {lab=vss}
N 1260 1000 1700 1000 {lab=vss}
N 1700 1000 1860 1000 {lab=vss}
N 1860 1000 2260 1000 {lab=vss}
N 2260 1000 2600 1000 {lab=vss}
N 2600 1000 2940 1000 {lab=vss}
N 100 440 400 440 {lab=sh}
N 400 440 400 470 {lab=sh}
N 380 500 340 500 {lab=vss}
N 400 530 400 560 {lab=shf}
N 400 560 600 560 {lab=shf}
N 600 560 1080 560 {lab=shf}
N 600 560 600 590 {lab=shf}
N 600 650 600 1000 {lab=vss}
N 840 0 840 270 {lab=vdd}
N 1120 0 1120 270 {lab=vdd}
N 1400 0 1400 270 {lab=vdd}
N 1700 0 1700 270 {lab=vdd}
N 840 300 720 300 {lab=vdd}
N 880 300 1060 300 {lab=pb}
N 1060 300 1080 300 {lab=pb}
N 1060 300 1060 380 {lab=pb}
N 1060 380 1120 380 {lab=pb}
N 1120 330 1120 380 {lab=pb}
N 1120 380 1120 530 {lab=pb}
N 1120 300 1260 300 {lab=vdd}
N 1260 300 1400 300 {lab=vdd}
N 1400 330 1400 380 {lab=pa}
N 1400 380 1460 380 {lab=pa}
N 1460 380 1460 300 {lab=pa}
N 1440 300 1460 300 {lab=pa}
N 1460 300 1660 300 {lab=pa}
N 1400 380 1400 530 {lab=pa}
N 1700 300 1820 300 {lab=vdd}
N 1120 560 1260 560 {lab=vss}
N 1260 560 1400 560 {lab=vss}
N 1440 560 1480 560 {lab=vref}
N 1120 590 1120 620 {lab=tail}
N 1120 620 1260 620 {lab=tail}
N 1260 620 1400 620 {lab=tail}
N 1400 620 1400 590 {lab=tail}
N 1260 620 1260 670 {lab=tail}
N 1220 700 1180 700 {lab=ib}
N 1260 700 1380 700 {lab=vss}
N 1260 730 1260 1000 {lab=vss}
N 840 330 840 780 {lab=nb}
N 840 780 840 830 {lab=nb}
N 840 780 960 780 {lab=nb}
N 960 780 960 860 {lab=nb}
N 880 860 960 860 {lab=nb}
N 960 860 1660 860 {lab=nb}
N 840 860 720 860 {lab=vss}
N 840 890 840 1000 {lab=vss}
N 1700 860 1820 860 {lab=vss}
N 1700 890 1700 1000 {lab=vss}
N 1700 330 1700 560 {lab=vc}
N 1700 560 1700 830 {lab=vc}
N 1700 560 1860 560 {lab=vc}
N 1860 560 2000 560 {lab=vc}
N 2000 560 2220 560 {lab=vc}
N 1860 560 1860 670 {lab=vc}
N 1860 730 1860 1000 {lab=vss}
N 2000 0 2000 390 {lab=vdd}
N 1960 420 1920 420 {lab=fb}
N 2000 420 2120 420 {lab=vss}
N 2000 450 2000 560 {lab=vc}
N 2260 560 2380 560 {lab=vss}
N 2260 590 2260 670 {lab=s}
N 2240 700 2200 700 {lab=vss}
N 2260 730 2260 1000 {lab=vss}
N 2260 530 2260 440 {lab=vg}
N 2260 440 3200 440 {lab=vg}
N 2600 0 2600 270 {lab=vdd}
N 2940 0 2940 270 {lab=vdd}
N 2600 300 2480 300 {lab=vdd}
N 2940 300 3060 300 {lab=vdd}
N 2600 330 2600 380 {lab=pf}
N 2600 380 2700 380 {lab=pf}
N 2700 380 2700 300 {lab=pf}
N 2640 300 2700 300 {lab=pf}
N 2700 300 2900 300 {lab=pf}
N 2600 380 2600 530 {lab=pf}
N 2560 560 2520 560 {lab=ib}
N 2600 560 2720 560 {lab=vss}
N 2600 590 2600 1000 {lab=vss}
N 2940 330 2940 580 {lab=fb}
N 2940 580 2940 610 {lab=fb}
N 2940 580 2880 580 {lab=fb}
N 2880 580 2880 640 {lab=fb}
N 2880 640 2900 640 {lab=fb}
N 2940 640 3060 640 {lab=vss}
N 2940 670 2940 720 {lab=fm}
N 2940 720 2940 770 {lab=fm}
N 2940 720 2880 720 {lab=fm}
N 2880 720 2880 800 {lab=fm}
N 2880 800 2900 800 {lab=fm}
N 2940 800 3060 800 {lab=vss}
N 2940 830 2940 1000 {lab=vss}
C {lab_pin.sym} 340 500 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_wire.sym} 520 560 0 0 {name=w1 sig_type=std_logic lab=shf}
C {lab_pin.sym} 720 300 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 980 300 0 0 {name=w2 sig_type=std_logic lab=pb}
C {lab_wire.sym} 1260 300 0 0 {name=w3 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1580 300 0 0 {name=w4 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1820 300 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1260 560 0 0 {name=w5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 560 0 1 {name=l4 sig_type=std_logic lab=vref}
C {lab_wire.sym} 1200 620 0 0 {name=w6 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 700 0 0 {name=l5 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1380 700 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1560 860 0 0 {name=w7 sig_type=std_logic lab=nb}
C {lab_pin.sym} 720 860 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 860 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1800 560 0 0 {name=w8 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1920 420 0 0 {name=l9 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2120 420 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 560 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2260 630 0 0 {name=w9 sig_type=std_logic lab=s}
C {lab_pin.sym} 2200 700 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 300 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3060 300 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2820 300 0 0 {name=w10 sig_type=std_logic lab=pf}
C {lab_pin.sym} 2520 560 0 0 {name=l15 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2720 560 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2940 500 0 0 {name=w11 sig_type=std_logic lab=fb}
C {lab_pin.sym} 3060 640 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2940 700 0 0 {name=w12 sig_type=std_logic lab=fm}
C {lab_pin.sym} 3060 800 0 1 {name=l18 sig_type=std_logic lab=vss}
