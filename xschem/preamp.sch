v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp  cascode charge preamplifier with follower in the loop} 100 -140 0 0 0.5 0.5 {}
C {iopin.sym} 100 780 0 1 {name=p1 lab=in}
C {iopin.sym} 4000 640 0 0 {name=p2 lab=pre}
C {iopin.sym} 100 190 0 1 {name=p3 lab=ib}
C {iopin.sym} 100 0 0 1 {name=p4 lab=vdd}
C {iopin.sym} 100 960 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 780 0 0 {name=Min
L=0.25
W=480
nf=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8
spiceprefix=X
}
T {input, 24 fingers of 20/0.25 at ~260 uA: gm ~5.7 mS (gm/Id
~22) against ~0.55 pF of Cgg; L = 0.25 gave less ENC than
0.3 to 0.45, 1/f noise included} 1990 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 600 0 1 {name=Mcn
L=0.15
W=100
nf=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8_lvt
spiceprefix=X
}
T {NMOS cascode, lvt: its lower V_GS keeps g2, and so Mbnl, >= 0.1 V
clear at ss_cold; W = 100 keeps C at pc small with >= 80 mV of margin
at ff_hot} 1900 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2420 690 0 0 {name=Mbn
L=0.5
W=60
nf=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8_lvt
spiceprefix=X
}
T {NMOS booster: wide lvt in weak inversion holds n1 near 0.4
V, so Mcn keeps >= 0.17 V of V_DS at ff_hot with no leakage} 2460 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2420 240 0 0 {name=Mbnl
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
T {booster load, 1/5 of Mref: ~5.5 uA} 2620 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 120 0 0 {name=Mld
L=2
W=200
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
T {load source, 20 fingers of 10/2 against Mref's 2: 10 x 26 uA; Vov ~0.3
V holds its gm (noise) near 1.6 mS; L = 2 keeps gds at 50 to 105 uS
over the corners, since the booster's noise reaches pc as (gds +
gm_bp)/gm_bp: <= 2.4 with gm_bp at 54 to 76 uS} 1990 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 340 0 0 {name=Mcp
L=0.35
W=112.5
nf=9
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
T {PMOS cascode, held by the booster; nine 12.5/0.35 fingers (W = 112.5,
was 90) for a small V_DSAT: 146 mV instead of 166 at fs, -30 C, 1.62 V,
passives low, where pc rises ~0.2 V at the top of an 8 fC hit; with n3
raised by Mbpl it keeps +14 mV of margin there (-52 mV and INL 1.97 % at
W = 90), >= 0.32 V at rest at the five corners; W = 135 slowed pc and
the booster: tpeak 32.15 ns at ff_hot_lv_high} 1990 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 240 0 0 {name=Mbp
L=0.5
W=20
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
T {common-gate booster on Mld's own gate,
body on its source (own n-well): at Mbpl's
~4 uA its V_SG sits within 20 mV of V_T,
so V_SD of Mld = V_SG(Mld) - V_SG(Mbp)
tracks Mld's Vov: >= 66 mV of margin at
every corner (ss_cold the least), with no
resistor} 1160 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 900 0 1 {name=Mbpd
L=2
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8
spiceprefix=X
}
T {booster mirror, inverts the loop; long and narrow
(gm/Id ~5.5 at Mbpl's ~4 uA) because its noise
current reaches pc, yet its pole stays above the
booster's 54 to 65 MHz crossover (>= 69 deg)} 690 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 900 0 0 {name=Mbpm
L=2
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8
spiceprefix=X
}
T {booster mirror output, as Mbpd} 1420 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 260 0 0 {name=Mbpl
L=2
W=2.8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
T {booster load, ~4 uA from the filtered gate; the booster
draws this current from n3. W = 2.8 (was 1.4): twice the
current lifts Mbp's V_SG, and n3 with it, by ~40 mV,
headroom for Mcp at the top of an 8 fC hit, and doubles
gm_bp, which keeps the booster as fast with Mcp's wider
gate (doc/failures.md, 28)} 1440 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 120 0 0 {name=Mref
L=2
W=20
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
T {takes the 25 uA bias sink; two 10/2 fingers, the
unit of Mld and Mpn} 500 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 680 0 1 {name=Mpn
L=2
W=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
T {one unit finger: ~13 uA into the NMOS reference} 2600 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 900 0 1 {name=Mnd
L=1
W=4
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8
spiceprefix=X
}
T {NMOS reference, two 2/1 fingers} 2600 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3160 470 0 0 {name=Mfol
L=0.6
W=90
nf=9
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_03v3_nvt
spiceprefix=X
}
T {native follower, L >= 0.6 um; nine 10/0.6 fingers at ~67 uA:
gm 1.3 to 1.8 mS (hot to cold); its lag at 73 MHz is 6.7 deg at ss, -30 C,
1.98 V (schematic), where six fingers at ~47 uA lagged 9.3 and
the loop lost its margin (doc/failures.md, 42); the width grew
with the current, so V_GS, and the PMOS cascode's headroom, stay} 3200 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3160 900 0 0 {name=Mfs
L=1
W=20
nf=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8
spiceprefix=X
}
T {follower sink, ten 2/1 fingers against Mnd's two: ~67 uA} 3340 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 340 0 0 {name=Mcf
L=1
W=400
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
T {MOS capacitor of the load's gate filter; lvt, so
inverted at every corner: ~2.6 pF, with Mld's ~2 pF
gate; 20 fingers of 20/1 keep its channel resistance,
whose noise .noise does not see, ~400 times under one
20/20 device} 600 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 260 0 0 {name=Rf
L=540
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {~490 kohm: with Mcf and Mld's gate a ~70 kHz
pole on vbp, the gate of Mld, Mbp and Mbpl} 440 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3760 300 0 0 {name=Mstart
L=4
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
T {start-up assist: a few uA into in while pre is high
and in is low; in operation V_GS = pre - in < 0.1 V
with V_SB ~0.6 V, so it passes femtoamps} 3800 170 0 0 0.2 0.2 {}
N 100 0 320 0 {lab=vdd}
N 320 0 820 0 {lab=vdd}
N 820 0 940 0 {lab=vdd}
N 940 0 1400 0 {lab=vdd}
N 1400 0 1820 0 {lab=vdd}
N 1820 0 2440 0 {lab=vdd}
N 2440 0 2980 0 {lab=vdd}
N 2980 0 3180 0 {lab=vdd}
N 3180 0 3780 0 {lab=vdd}
N 100 960 1140 960 {lab=vss}
N 1140 960 1400 960 {lab=vss}
N 1400 960 1820 960 {lab=vss}
N 1820 960 2440 960 {lab=vss}
N 2440 960 2980 960 {lab=vss}
N 2980 960 3180 960 {lab=vss}
N 320 0 320 90 {lab=vdd}
N 100 190 240 190 {lab=ib}
N 240 190 320 190 {lab=ib}
N 240 190 240 120 {lab=ib}
N 240 120 280 120 {lab=ib}
N 320 150 320 190 {lab=ib}
N 320 190 320 230 {lab=ib}
N 320 120 440 120 {lab=vdd}
N 300 260 260 260 {lab=vdd}
N 320 290 320 340 {lab=vbp}
N 320 340 780 340 {lab=vbp}
N 820 0 820 310 {lab=vdd}
N 820 340 940 340 {lab=vdd}
N 820 370 820 400 {lab=vdd}
N 820 400 940 400 {lab=vdd}
N 940 400 940 340 {lab=vdd}
N 940 340 940 0 {lab=vdd}
N 1820 170 1260 170 {lab=n3}
N 1260 170 1140 170 {lab=n3}
N 1140 170 1140 210 {lab=n3}
N 1140 240 1260 240 {lab=n3}
N 1260 240 1260 170 {lab=n3}
N 1100 240 1060 240 {lab=vbp}
N 1140 270 1140 840 {lab=nbp}
N 1140 840 1140 870 {lab=nbp}
N 1140 840 1260 840 {lab=nbp}
N 1260 840 1260 900 {lab=nbp}
N 1180 900 1260 900 {lab=nbp}
N 1260 900 1360 900 {lab=nbp}
N 1140 930 1140 960 {lab=vss}
N 1140 900 1020 900 {lab=vss}
N 1400 0 1400 230 {lab=vdd}
N 1360 260 1320 260 {lab=vbp}
N 1400 260 1520 260 {lab=vdd}
N 1400 290 1400 340 {lab=g4}
N 1400 340 1780 340 {lab=g4}
N 1400 340 1400 870 {lab=g4}
N 1400 930 1400 960 {lab=vss}
N 1400 900 1520 900 {lab=vss}
N 1820 0 1820 90 {lab=vdd}
N 1780 120 1740 120 {lab=vbp}
N 1820 120 1940 120 {lab=vdd}
N 1820 150 1820 170 {lab=n3}
N 1820 170 1820 310 {lab=n3}
N 1820 340 1940 340 {lab=vdd}
N 1820 370 1820 470 {lab=pc}
N 1820 470 1820 570 {lab=pc}
N 1820 470 3140 470 {lab=pc}
N 1820 600 1700 600 {lab=vss}
N 1820 630 1820 690 {lab=n1}
N 1820 690 1820 750 {lab=n1}
N 1820 690 2400 690 {lab=n1}
N 100 780 1780 780 {lab=in}
N 1820 780 1940 780 {lab=vss}
N 1820 810 1820 960 {lab=vss}
N 2440 0 2440 210 {lab=vdd}
N 2400 240 2360 240 {lab=ib}
N 2440 240 2560 240 {lab=vdd}
N 1860 600 2440 600 {lab=g2}
N 2440 270 2440 600 {lab=g2}
N 2440 600 2440 660 {lab=g2}
N 2440 690 2560 690 {lab=vss}
N 2440 720 2440 960 {lab=vss}
N 2980 0 2980 650 {lab=vdd}
N 3020 680 3060 680 {lab=ib}
N 2980 680 2860 680 {lab=vdd}
N 2980 710 2980 840 {lab=vbn}
N 2980 840 2980 870 {lab=vbn}
N 2980 840 3080 840 {lab=vbn}
N 3080 840 3080 900 {lab=vbn}
N 3020 900 3080 900 {lab=vbn}
N 3080 900 3140 900 {lab=vbn}
N 2980 900 2860 900 {lab=vss}
N 2980 930 2980 960 {lab=vss}
N 3180 0 3180 440 {lab=vdd}
N 3180 470 3300 470 {lab=vss}
N 3180 500 3180 640 {lab=pre}
N 3180 640 3180 870 {lab=pre}
N 3180 640 3700 640 {lab=pre}
N 3700 640 4000 640 {lab=pre}
N 3180 900 3300 900 {lab=vss}
N 3180 930 3180 960 {lab=vss}
N 3700 640 3700 300 {lab=pre}
N 3700 300 3740 300 {lab=pre}
N 3780 0 3780 270 {lab=vdd}
N 3780 330 3780 380 {lab=in}
N 3780 380 3840 380 {lab=in}
N 3780 300 3900 300 {lab=vss}
C {lab_pin.sym} 440 120 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 260 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 340 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1060 240 0 0 {name=l4 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 900 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 260 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1520 260 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 900 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 120 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1940 120 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 340 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 600 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 780 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 240 0 0 {name=l14 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2560 240 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2560 690 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3060 680 0 1 {name=l17 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2860 680 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2860 900 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3300 470 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3300 900 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3840 380 0 1 {name=l22 sig_type=std_logic lab=in}
C {lab_pin.sym} 3900 300 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1700 170 0 0 {name=w1 sig_type=std_logic lab=n3}
C {lab_wire.sym} 1340 900 0 0 {name=w2 sig_type=std_logic lab=nbp}
C {lab_wire.sym} 1700 340 0 0 {name=w3 sig_type=std_logic lab=g4}
C {lab_wire.sym} 2700 470 0 0 {name=w4 sig_type=std_logic lab=pc}
C {lab_wire.sym} 2300 690 0 0 {name=w5 sig_type=std_logic lab=n1}
C {lab_wire.sym} 2300 600 0 0 {name=w6 sig_type=std_logic lab=g2}
C {lab_wire.sym} 3060 840 0 0 {name=w7 sig_type=std_logic lab=vbn}
