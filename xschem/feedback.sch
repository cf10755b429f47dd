v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {feedback  current-controlled feedback transconductor with C_f} 0 -160 0 0 0.5 0.5 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=in}
C {iopin.sym} 0 40 0 0 {name=p2 lab=out}
C {iopin.sym} 0 80 0 0 {name=p3 lab=vref}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vbt}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vss}
C {iopin.sym} 0 240 0 0 {name=p7 lab=rng0}
C {iopin.sym} 0 280 0 0 {name=p8 lab=rng1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=Ma
L=1
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=2 m=2
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l_Ma_D sig_type=std_logic lab=da}
C {lab_pin.sym} 380 0 0 1 {name=l_Ma_G sig_type=std_logic lab=out}
C {lab_pin.sym} 420 30 0 0 {name=l_Ma_S sig_type=std_logic lab=sa}
C {lab_pin.sym} 420 0 0 0 {name=l_Ma_B sig_type=std_logic lab=vss}
T {pair, weak inversion, each source on its own tail: g_f = I_tail/(8 n U_T F), F = 1 + g_m R_deg/2; W/L 4 at 160 nA a side holds V_GS, and so the tails' margin, at 8 um2 a side, a gate load on pre that the loop margin allows; two fingers a side for the common centroid} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 0 0 0 {name=Mb
L=1
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=2 m=2
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 940 -30 0 0 {name=l_Mb_D sig_type=std_logic lab=db}
C {lab_pin.sym} 900 0 0 1 {name=l_Mb_G sig_type=std_logic lab=vref}
C {lab_pin.sym} 940 30 0 0 {name=l_Mb_S sig_type=std_logic lab=sb}
C {lab_pin.sym} 940 0 0 0 {name=l_Mb_B sig_type=std_logic lab=vss}
T {pair} 980 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=Mta
L=3
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=8 m=8
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 -30 0 0 {name=l_Mta_D sig_type=std_logic lab=sa}
C {lab_pin.sym} 1420 0 0 1 {name=l_Mta_G sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1460 30 0 0 {name=l_Mta_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=l_Mta_B sig_type=std_logic lab=vss}
T {tail of Ma, 8 units of Mnt in bias; low density, so V_DSAT stays under 80 mV at range 3} 1500 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 0 0 0 {name=Mca
L=3
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=4 m=4
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1980 -30 0 0 {name=l_Mca_D sig_type=std_logic lab=da}
C {lab_pin.sym} 1940 0 0 1 {name=l_Mca_G sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1980 30 0 0 {name=l_Mca_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l_Mca_B sig_type=std_logic lab=vss}
T {standing current of half a tail (4 units) through Mda: it holds the mirror poles well above the reset crossover, which grows with g_f in every range (reset loop, range 3, 10 pF, ss_hot_lv_low, with the lead C: 57.8 deg with 2 units, 60.2 with 4, schematic), at 1.5 % more ENC in range 0 (829 against 817 e at ss_hot_lv_low, schematic; doc/failures.md)} 2020 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=Mcb
L=3
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=4 m=4
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 190 0 0 {name=l_Mcb_D sig_type=std_logic lab=db}
C {lab_pin.sym} 380 220 0 1 {name=l_Mcb_G sig_type=std_logic lab=vbt}
C {lab_pin.sym} 420 250 0 0 {name=l_Mcb_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 220 0 0 {name=l_Mcb_B sig_type=std_logic lab=vss}
T {the same through Mdb and, a quarter of it, through the NMOS mirror; the quarters of Mca and Mcb cancel at the output} 460 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 220 0 0 {name=Mda
L=1.25
W=3.35
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=4 m=4
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 940 250 0 0 {name=l_Mda_D sig_type=std_logic lab=da}
C {lab_pin.sym} 900 220 0 1 {name=l_Mda_G sig_type=std_logic lab=da}
C {lab_pin.sym} 940 190 0 0 {name=l_Mda_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 220 0 0 {name=l_Mda_B sig_type=std_logic lab=vdd}
T {four fingers against Moa's one; plain pfet for its A_VT; L 1.25, so that da's pole, the reset loop's largest lag, stands well above g_f/(2 pi C_f) in range 3 (60.2 deg at L 1.5, 63.2 deg at 1.25; range 3, 10 pF, ss_hot_lv_low, schematic)} 980 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 220 0 0 {name=Moa
L=1.25
W=3.35
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 250 0 0 {name=l_Moa_D sig_type=std_logic lab=in}
C {lab_pin.sym} 1420 220 0 1 {name=l_Moa_G sig_type=std_logic lab=da}
C {lab_pin.sym} 1460 190 0 0 {name=l_Moa_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 220 0 0 {name=l_Moa_B sig_type=std_logic lab=vdd}
T {sources (i_a + I_Mca)/4; 4.2 um2 a finger since this ratio sets most of the main-to-copy match, W/L 2.7 for V_DS margin in the copies, whose drain is at x} 1500 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 220 0 0 {name=Mdb
L=2
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=4 m=4
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1980 250 0 0 {name=l_Mdb_D sig_type=std_logic lab=db}
C {lab_pin.sym} 1940 220 0 1 {name=l_Mdb_G sig_type=std_logic lab=db}
C {lab_pin.sym} 1980 190 0 0 {name=l_Mdb_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 220 0 0 {name=l_Mdb_B sig_type=std_logic lab=vdd}
T {four fingers against Mob's one} 2020 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 440 0 0 {name=Mob
L=2
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 470 0 0 {name=l_Mob_D sig_type=std_logic lab=nb}
C {lab_pin.sym} 380 440 0 1 {name=l_Mob_G sig_type=std_logic lab=db}
C {lab_pin.sym} 420 410 0 0 {name=l_Mob_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 440 0 0 {name=l_Mob_B sig_type=std_logic lab=vdd}
T {(i_b + I_Mcb)/4 into the NMOS mirror} 460 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 440 0 0 {name=Mnd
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
C {lab_pin.sym} 940 410 0 0 {name=l_Mnd_D sig_type=std_logic lab=nd}
C {lab_pin.sym} 900 440 0 1 {name=l_Mnd_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 940 470 0 0 {name=l_Mnd_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 440 0 0 {name=l_Mnd_B sig_type=std_logic lab=vss}
T {NMOS mirror 1:1, plain nfet for its A_VT; its gate comes from Mndc's drain, so that Mnd stands at Mno's V_DS} 980 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 440 0 0 {name=Mno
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
C {lab_pin.sym} 1460 410 0 0 {name=l_Mno_D sig_type=std_logic lab=nc}
C {lab_pin.sym} 1420 440 0 1 {name=l_Mno_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 1460 470 0 0 {name=l_Mno_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 440 0 0 {name=l_Mno_B sig_type=std_logic lab=vss}
T {sinks (i_b + I_Mcb)/4} 1500 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 440 0 0 {name=Mnc
L=0.5
W=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1980 410 0 0 {name=l_Mnc_D sig_type=std_logic lab=in}
C {lab_pin.sym} 1940 440 0 1 {name=l_Mnc_G sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1980 470 0 0 {name=l_Mnc_S sig_type=std_logic lab=nc}
C {lab_pin.sym} 1980 440 0 0 {name=l_Mnc_B sig_type=std_logic lab=vss}
T {cascode at vbt: the copies (drain at x, 1.0 to 1.35 V) and the main cell (~0.6 V) sink alike; lvt and wide, so that Mno keeps its V_DS margin} 2020 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 660 0 0 {name=Cf model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 630 0 0 {name=l_Cf_c0 sig_type=std_logic lab=out}
C {lab_pin.sym} 400 690 0 0 {name=l_Cf_c1 sig_type=std_logic lab=in}
T {C_f, one 50 fF MIM unit} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 660 0 0 {name=Mtb
L=3
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=8 m=8
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 630 0 0 {name=l_Mtb_D sig_type=std_logic lab=sb}
C {lab_pin.sym} 1420 660 0 1 {name=l_Mtb_G sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1460 690 0 0 {name=l_Mtb_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 660 0 0 {name=l_Mtb_B sig_type=std_logic lab=vss}
T {tail of Mb, its twin} 1500 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 660 0 0 {name=Rdeg
W=0.35
L=880
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 920 630 0 0 {name=l_Rdeg_P sig_type=std_logic lab=sa}
C {lab_pin.sym} 920 690 0 0 {name=l_Rdeg_M sig_type=std_logic lab=sb}
C {lab_pin.sym} 900 660 0 1 {name=l_Rdeg_B sig_type=std_logic lab=vss}
T {R_deg alone in range 0: F = 1 + n g_m R/2 = 2.7 to 4.0 over the corners (least at 70 C, passives low); the switched branches below keep F, and so the linear range, alike in every range (fbcell); no current at balance, so no headroom is lost; 0.35 um high-po, the model Magic extracts} 980 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 660 0 0 {name=Mndc
L=0.5
W=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1980 630 0 0 {name=l_Mndc_D sig_type=std_logic lab=nb}
C {lab_pin.sym} 1940 660 0 1 {name=l_Mndc_G sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1980 690 0 0 {name=l_Mndc_S sig_type=std_logic lab=nd}
C {lab_pin.sym} 1980 660 0 0 {name=l_Mndc_B sig_type=std_logic lab=vss}
T {Mnc's twin over the mirror's diode: Mnd's V_DS is then Mno's, where it was a V_GS against 0.15 V, which cost 7 % of the mirror ratio (doc/failures.md)} 2020 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 880 0 0 {name=Rdeg1a
W=0.35
L=440
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 850 0 0 {name=l_Rdeg1a_P sig_type=std_logic lab=sa}
C {lab_pin.sym} 400 910 0 0 {name=l_Rdeg1a_M sig_type=std_logic lab=r1a}
C {lab_pin.sym} 380 880 0 1 {name=l_Rdeg1a_B sig_type=std_logic lab=vss}
T {range pin rng0 adds R_deg's twin in parallel, rng1 half of R_deg (twice its conductance): the conductance between the sources is 1, 2, 3, 4 times R_deg's with the tail, so F and the linear range stay those of range 0 and g_f follows the tail in every range} 460 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 880 0 0 {name=Msw1
L=0.5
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
C {lab_pin.sym} 940 850 0 0 {name=l_Msw1_D sig_type=std_logic lab=r1a}
C {lab_pin.sym} 900 880 0 1 {name=l_Msw1_G sig_type=std_logic lab=rng0}
C {lab_pin.sym} 940 910 0 0 {name=l_Msw1_S sig_type=std_logic lab=r1b}
C {lab_pin.sym} 940 880 0 0 {name=l_Msw1_B sig_type=std_logic lab=vss}
T {switch amid its branch, where both ends stand at the sources' common level (0.15 to 0.3 V): full overdrive at 1.62 V, 2.4 to 4 kohm on, under 0.5 % of the branch} 980 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 880 0 0 {name=Rdeg1b
W=0.35
L=440
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1440 850 0 0 {name=l_Rdeg1b_P sig_type=std_logic lab=r1b}
C {lab_pin.sym} 1440 910 0 0 {name=l_Rdeg1b_M sig_type=std_logic lab=sb}
C {lab_pin.sym} 1420 880 0 1 {name=l_Rdeg1b_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1100 0 0 {name=Rdeg2a
W=0.35
L=220
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 1070 0 0 {name=l_Rdeg2a_P sig_type=std_logic lab=sa}
C {lab_pin.sym} 400 1130 0 0 {name=l_Rdeg2a_M sig_type=std_logic lab=r2a}
C {lab_pin.sym} 380 1100 0 1 {name=l_Rdeg2a_B sig_type=std_logic lab=vss}
T {half of R_deg each side: twice its conductance, with rng1} 460 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1100 0 0 {name=Msw2
L=0.5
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
C {lab_pin.sym} 940 1070 0 0 {name=l_Msw2_D sig_type=std_logic lab=r2a}
C {lab_pin.sym} 900 1100 0 1 {name=l_Msw2_G sig_type=std_logic lab=rng1}
C {lab_pin.sym} 940 1130 0 0 {name=l_Msw2_S sig_type=std_logic lab=r2b}
C {lab_pin.sym} 940 1100 0 0 {name=l_Msw2_B sig_type=std_logic lab=vss}
T {the same switch; on resistance 1 % of its branch's 0.44 Mohm} 980 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 1100 0 0 {name=Rdeg2b
W=0.35
L=220
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1440 1070 0 0 {name=l_Rdeg2b_P sig_type=std_logic lab=r2b}
C {lab_pin.sym} 1440 1130 0 0 {name=l_Rdeg2b_M sig_type=std_logic lab=sb}
C {lab_pin.sym} 1420 1100 0 1 {name=l_Rdeg2b_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 880 0 0 {name=Cdga model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1960 850 0 0 {name=l_Cdga_c0 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1960 910 0 0 {name=l_Cdga_c1 sig_type=std_logic lab=sb}
T {lead across the degeneration, two 60 fF MIMs head to tail, so that each source sees one bottom plate: the zero 1/(R_deg C) follows the switched R_deg, so it stands at the same fraction of the reset crossover g_f/(2 pi C_f) in every range and offsets the mirror poles' lag there (reset loop, range 3, 10 pF, ss_hot_lv_low: 48.6 deg without it and with 2-unit sinks, 60.2 deg with both changes, schematic)} 2020 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 1100 0 0 {name=Cdgb model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1960 1070 0 0 {name=l_Cdgb_c0 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1960 1130 0 0 {name=l_Cdgb_c1 sig_type=std_logic lab=sa}
