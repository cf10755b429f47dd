v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {blh  baseline holder: sinks the copies' share of the leakage from vg, so that sh stays at vref_sh} 0 -160 0 0 0.5 0.5 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=sh}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vg}
C {iopin.sym} 0 80 0 0 {name=p3 lab=vref}
C {iopin.sym} 0 120 0 0 {name=p4 lab=ib}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mt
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
C {lab_pin.sym} 420 -30 0 0 {name=l_Mt_D sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 0 0 1 {name=l_Mt_G sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 30 0 0 {name=l_Mt_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l_Mt_B sig_type=std_logic lab=vss}
T {OTA tail on the shaper amplifier's 10 uA line (W 4 L 1): 1/80, ~0.15 uA} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=M1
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
C {lab_pin.sym} 940 -30 0 0 {name=l_M1_D sig_type=std_logic lab=pa}
C {lab_pin.sym} 900 0 0 1 {name=l_M1_G sig_type=std_logic lab=vref}
C {lab_pin.sym} 940 30 0 0 {name=l_M1_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 940 0 0 0 {name=l_M1_B sig_type=std_logic lab=vss}
T {pair, weak inversion; 4 um2 hold the offset, which is the baseline's, to ~3 mV sigma} 980 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=M2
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
C {lab_pin.sym} 1460 -30 0 0 {name=l_M2_D sig_type=std_logic lab=pb}
C {lab_pin.sym} 1420 0 0 1 {name=l_M2_G sig_type=std_logic lab=shf}
C {lab_pin.sym} 1460 30 0 0 {name=l_M2_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 1460 0 0 0 {name=l_M2_B sig_type=std_logic lab=vss}
T {pair, at sh through the filter Rf, Cf} 1500 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 220 0 0 {name=Mpa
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
C {lab_pin.sym} 420 250 0 0 {name=l_Mpa_D sig_type=std_logic lab=pa}
C {lab_pin.sym} 380 220 0 1 {name=l_Mpa_G sig_type=std_logic lab=pa}
C {lab_pin.sym} 420 190 0 0 {name=l_Mpa_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 220 0 0 {name=l_Mpa_B sig_type=std_logic lab=vdd}
T {diode of the vref side; lvt, so that the pair keeps its V_DS with vref_sh at 1.30 V and -30 C (review J4)} 460 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 220 0 0 {name=Mpb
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
C {lab_pin.sym} 940 250 0 0 {name=l_Mpb_D sig_type=std_logic lab=pb}
C {lab_pin.sym} 900 220 0 1 {name=l_Mpb_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 940 190 0 0 {name=l_Mpb_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 220 0 0 {name=l_Mpb_B sig_type=std_logic lab=vdd}
T {diode of the sh side} 980 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 220 0 0 {name=Mpao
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
C {lab_pin.sym} 1460 250 0 0 {name=l_Mpao_D sig_type=std_logic lab=vc}
C {lab_pin.sym} 1420 220 0 1 {name=l_Mpao_G sig_type=std_logic lab=pa}
C {lab_pin.sym} 1460 190 0 0 {name=l_Mpao_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 220 0 0 {name=l_Mpao_B sig_type=std_logic lab=vdd}
T {1/8 of the vref side, up into vc: the OTA's gm is a fraction of the pair's, and vc is driven from mirrors, so sh at the supply still pulls it down} 1500 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 220 0 0 {name=Mpbo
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
C {lab_pin.sym} 1980 250 0 0 {name=l_Mpbo_D sig_type=std_logic lab=nb}
C {lab_pin.sym} 1940 220 0 1 {name=l_Mpbo_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1980 190 0 0 {name=l_Mpbo_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 220 0 0 {name=l_Mpbo_B sig_type=std_logic lab=vdd}
T {1/8 of the sh side} 2020 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 440 0 0 {name=Mnb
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
C {lab_pin.sym} 420 410 0 0 {name=l_Mnb_D sig_type=std_logic lab=nb}
C {lab_pin.sym} 380 440 0 1 {name=l_Mnb_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 420 470 0 0 {name=l_Mnb_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 440 0 0 {name=l_Mnb_B sig_type=std_logic lab=vss}
T {mirror diode} 460 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 440 0 0 {name=Mno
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
C {lab_pin.sym} 940 410 0 0 {name=l_Mno_D sig_type=std_logic lab=vc}
C {lab_pin.sym} 900 440 0 1 {name=l_Mno_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 940 470 0 0 {name=l_Mno_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 440 0 0 {name=l_Mno_B sig_type=std_logic lab=vss}
T {down out of vc} 980 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 440 0 0 {name=Ms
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
C {lab_pin.sym} 1460 410 0 0 {name=l_Ms_D sig_type=std_logic lab=vg}
C {lab_pin.sym} 1420 440 0 1 {name=l_Ms_G sig_type=std_logic lab=vc}
C {lab_pin.sym} 1460 470 0 0 {name=l_Ms_S sig_type=std_logic lab=s}
C {lab_pin.sym} 1460 440 0 0 {name=l_Ms_B sig_type=std_logic lab=vss}
T {sink from vg: carries ten times the leakage, up to ~2 uA in range 3} 1500 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1960 440 0 0 {name=Rs
W=0.35
L=165
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1960 410 0 0 {name=l_Rs_P sig_type=std_logic lab=s}
C {lab_pin.sym} 1960 470 0 0 {name=l_Rs_M sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 440 0 1 {name=l_Rs_B sig_type=std_logic lab=vss}
T {~150 kohm: the sink's gm stays near 1/Rs (2 to 5 uS) from 0.1 to 2.5 uA, and with it the loop's crossover} 2020 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 660 0 0 {name=Ci model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 1960 630 0 0 {name=l_Ci_c0 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1960 690 0 0 {name=l_Ci_c1 sig_type=std_logic lab=vss}
T {3.6 pF integrates the OTA's current: the loop crosses over at 5 to 13 kHz (10 to 30 nA), with 88 to 91 deg, 1/500 of the shaping, so a hit moves the baseline by a few tenths of a % of its peak} 2020 640 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_0p35.sym} 400 880 0 0 {name=Rf
W=0.35
L=330
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 850 0 0 {name=l_Rf_P sig_type=std_logic lab=sh}
C {lab_pin.sym} 400 910 0 0 {name=l_Rf_M sig_type=std_logic lab=shf}
C {lab_pin.sym} 380 880 0 1 {name=l_Rf_B sig_type=std_logic lab=vss}
T {~300 kohm: without it the pair's gate loads the shaper's output at the shaping frequencies (ENC +3 % at ss, 70 C, 1.62 V, passives low)} 460 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 880 0 0 {name=Cf model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 850 0 0 {name=l_Cf_c0 sig_type=std_logic lab=shf}
C {lab_pin.sym} 920 910 0 0 {name=l_Cf_c1 sig_type=std_logic lab=vss}
T {1 pF: the filter's pole, ~3e6 rad/s, is 40 times the holder's crossover} 980 860 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 660 0 0 {name=Mbf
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
C {lab_pin.sym} 420 630 0 0 {name=l_Mbf_D sig_type=std_logic lab=pf}
C {lab_pin.sym} 380 660 0 1 {name=l_Mbf_G sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 690 0 0 {name=l_Mbf_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 660 0 0 {name=l_Mbf_B sig_type=std_logic lab=vss}
T {floor bias, a fixed ~0.15 uA on the 10 uA line, apart from the OTA so that hits do not move the floor (review J2)} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 660 0 0 {name=Mpf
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
C {lab_pin.sym} 940 690 0 0 {name=l_Mpf_D sig_type=std_logic lab=pf}
C {lab_pin.sym} 900 660 0 1 {name=l_Mpf_G sig_type=std_logic lab=pf}
C {lab_pin.sym} 940 630 0 0 {name=l_Mpf_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 660 0 0 {name=l_Mpf_B sig_type=std_logic lab=vdd}
T {its diode} 980 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 660 0 0 {name=Mpfo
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
C {lab_pin.sym} 1460 690 0 0 {name=l_Mpfo_D sig_type=std_logic lab=fb}
C {lab_pin.sym} 1420 660 0 1 {name=l_Mpfo_G sig_type=std_logic lab=pf}
C {lab_pin.sym} 1460 630 0 0 {name=l_Mpfo_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 660 0 0 {name=l_Mpfo_B sig_type=std_logic lab=vdd}
T {1/16, ~10 to 25 nA into the floor's two diodes} 1500 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=Md2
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
C {lab_pin.sym} 420 1070 0 0 {name=l_Md2_D sig_type=std_logic lab=fb}
C {lab_pin.sym} 380 1100 0 1 {name=l_Md2_G sig_type=std_logic lab=fb}
C {lab_pin.sym} 420 1130 0 0 {name=l_Md2_S sig_type=std_logic lab=fm}
C {lab_pin.sym} 420 1100 0 0 {name=l_Md2_B sig_type=std_logic lab=vss}
T {upper diode: one V_GS above the floor} 460 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1100 0 0 {name=Md1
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
C {lab_pin.sym} 940 1070 0 0 {name=l_Md1_D sig_type=std_logic lab=fm}
C {lab_pin.sym} 900 1100 0 1 {name=l_Md1_G sig_type=std_logic lab=fm}
C {lab_pin.sym} 940 1130 0 0 {name=l_Md1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1100 0 0 {name=l_Md1_B sig_type=std_logic lab=vss}
T {lower diode, twice the sink: the floor is vc where the sink carries half this current, ~5 to 12 nA} 980 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1100 0 0 {name=Mch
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
C {lab_pin.sym} 1460 1070 0 0 {name=l_Mch_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1100 0 1 {name=l_Mch_G sig_type=std_logic lab=fb}
C {lab_pin.sym} 1460 1130 0 0 {name=l_Mch_S sig_type=std_logic lab=vc}
C {lab_pin.sym} 1460 1100 0 0 {name=l_Mch_B sig_type=std_logic lab=vss}
T {floor follower, open loop (review J1): at power-up it charges vc to within ~0.1 V of the floor in microseconds; 1/110 of Md2, so that above the floor it leaks far less than the OTA's output conductance} 1500 1080 0 0 0.2 0.2 {}
