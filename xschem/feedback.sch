v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {feedback  current-controlled feedback transconductor with C_f} 0 -220 0 0 0.5 0.5 {}
N 60 0 400 0 {lab=vdd}
N 400 0 1480 0 {lab=vdd}
N 1480 0 1680 0 {lab=vdd}
N 1680 0 1920 0 {lab=vdd}
N 400 0 400 50 {lab=vdd}
N 1480 0 1480 50 {lab=vdd}
N 1680 0 1680 50 {lab=vdd}
N 1920 0 1920 50 {lab=vdd}
N 60 1120 400 1120 {lab=vss}
N 400 1120 1480 1120 {lab=vss}
N 1480 1120 1680 1120 {lab=vss}
N 1680 1120 1920 1120 {lab=vss}
N 400 1070 400 1120 {lab=vss}
N 1480 1070 1480 1120 {lab=vss}
N 1680 1070 1680 1120 {lab=vss}
N 1920 1070 1920 1120 {lab=vss}
N 400 110 400 150 {lab=da}
N 400 150 400 350 {lab=da}
N 360 80 360 150 {lab=da}
N 360 150 400 150 {lab=da}
N 400 150 560 150 {lab=da}
N 560 150 560 200 {lab=da}
N 1480 110 1480 150 {lab=db}
N 1480 150 1480 350 {lab=db}
N 1520 80 1520 150 {lab=db}
N 1520 150 1480 150 {lab=db}
N 1480 150 1320 150 {lab=db}
N 1320 150 1320 200 {lab=db}
N 1520 80 1640 80 {lab=db}
N 60 380 360 380 {lab=out}
N 1520 380 1560 380 {lab=vref}
N 400 410 400 460 {lab=sa}
N 400 460 400 1010 {lab=sa}
N 400 460 560 460 {lab=sa}
N 560 460 760 460 {lab=sa}
N 760 460 980 460 {lab=sa}
N 980 460 1180 460 {lab=sa}
N 1180 460 1340 460 {lab=sa}
N 560 460 560 480 {lab=sa}
N 760 460 760 480 {lab=sa}
N 980 460 980 480 {lab=sa}
N 1180 460 1180 530 {lab=sa}
N 1340 460 1340 650 {lab=sa}
N 1480 410 1480 780 {lab=sb}
N 1480 780 1480 1010 {lab=sb}
N 560 780 760 780 {lab=sb}
N 760 780 980 780 {lab=sb}
N 980 780 1180 780 {lab=sb}
N 1180 780 1340 780 {lab=sb}
N 1340 780 1480 780 {lab=sb}
N 560 540 560 780 {lab=sb}
N 760 740 760 780 {lab=sb}
N 980 740 980 780 {lab=sb}
N 1180 590 1180 780 {lab=sb}
N 1340 710 1340 780 {lab=sb}
N 760 540 760 580 {lab=r1a}
N 760 640 760 680 {lab=r1b}
N 980 540 980 580 {lab=r2a}
N 980 640 980 680 {lab=r2b}
N 700 610 720 610 {lab=rng0}
N 920 610 940 610 {lab=rng1}
N 60 1040 360 1040 {lab=vbt}
N 1680 110 1680 300 {lab=nb}
N 1680 300 1680 530 {lab=nb}
N 1680 300 1800 300 {lab=nb}
N 1800 300 1800 1040 {lab=nb}
N 1720 1040 1800 1040 {lab=nb}
N 1800 1040 1880 1040 {lab=nb}
N 1680 590 1680 1010 {lab=nd}
N 1920 590 1920 1010 {lab=nc}
N 1920 110 1920 300 {lab=in}
N 1920 300 1920 530 {lab=in}
N 1920 300 2080 300 {lab=in}
N 2080 300 2180 300 {lab=in}
N 2080 250 2080 300 {lab=in}
C {iopin.sym} 2180 300 0 0 {name=p1 lab=in}
C {iopin.sym} 60 380 0 1 {name=p2 lab=out}
C {iopin.sym} 1560 380 0 0 {name=p3 lab=vref}
C {iopin.sym} 60 1040 0 1 {name=p4 lab=vbt}
C {iopin.sym} 60 0 0 1 {name=p5 lab=vdd}
C {iopin.sym} 60 1120 0 1 {name=p6 lab=vss}
C {iopin.sym} 700 610 0 1 {name=p7 lab=rng0}
C {iopin.sym} 920 610 0 1 {name=p8 lab=rng1}
C {lab_wire.sym} 480 150 0 0 {name=l_da sig_type=std_logic lab=da}
C {lab_wire.sym} 1400 150 0 0 {name=l_db sig_type=std_logic lab=db}
C {lab_wire.sym} 480 460 0 0 {name=l_sa sig_type=std_logic lab=sa}
C {lab_wire.sym} 1420 780 0 0 {name=l_sb sig_type=std_logic lab=sb}
C {lab_wire.sym} 760 560 0 0 {name=l_r1a sig_type=std_logic lab=r1a}
C {lab_wire.sym} 760 660 0 0 {name=l_r1b sig_type=std_logic lab=r1b}
C {lab_wire.sym} 980 560 0 0 {name=l_r2a sig_type=std_logic lab=r2a}
C {lab_wire.sym} 980 660 0 0 {name=l_r2b sig_type=std_logic lab=r2b}
C {lab_wire.sym} 1760 300 0 0 {name=l_nb sig_type=std_logic lab=nb}
C {lab_wire.sym} 1680 800 0 0 {name=l_nd sig_type=std_logic lab=nd}
C {lab_wire.sym} 1920 800 0 0 {name=l_nc sig_type=std_logic lab=nc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 380 0 0 {name=Ma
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
C {lab_pin.sym} 400 380 0 1 {name=l_Ma_B sig_type=std_logic lab=vss}
T {pair, weak inversion, each source on its own tail: g_f = I_tail/(16 n U_T F),
F = 1 + g_m R_deg/2; W/L 4 at 160 nA a side holds V_GS, and so the tails'
margin, at 8 um2 a side, a gate load on pre that the loop margin allows;
two fingers a side for the common centroid} 520 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 380 0 1 {name=Mb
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
C {lab_pin.sym} 1480 380 0 0 {name=l_Mb_B sig_type=std_logic lab=vss}
T {pair} 1400 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 1040 0 0 {name=Mta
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
C {lab_pin.sym} 400 1040 0 1 {name=l_Mta_B sig_type=std_logic lab=vss}
T {tail of Ma, 8 units of Mnt in bias; low density,
so V_DSAT stays under 80 mV at range 3} 240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 230 0 0 {name=Mca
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
C {lab_pin.sym} 520 230 0 0 {name=l_Mca_G sig_type=std_logic lab=vbt}
C {lab_pin.sym} 560 260 0 0 {name=l_Mca_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 230 0 1 {name=l_Mca_B sig_type=std_logic lab=vss}
T {standing current of half a tail (4 units) through Mda:
it holds the mirror poles well above the reset crossover,
which grows with g_f in every range (doc/failures.md, 37)} 690 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 230 0 1 {name=Mcb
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
C {lab_pin.sym} 1360 230 0 1 {name=l_Mcb_G sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1320 260 0 1 {name=l_Mcb_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 230 0 0 {name=l_Mcb_B sig_type=std_logic lab=vss}
T {the same through Mdb and,
an eighth of it, through the
NMOS mirror; the eighths of
Mca and Mcb cancel at the
output} 1040 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 80 0 0 {name=Mda
L=1.25
W=3.35
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=8 m=8
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 80 0 1 {name=l_Mda_B sig_type=std_logic lab=vdd}
T {eight fingers against Moa's one: g_f/(2 pi C_f) then stays under a third of the
preamplifier loop's 10 pF crossover in range 3 (pm_ranges); plain pfet for its A_VT;
L 1.25, so that da's pole stands well above the reset crossover} 160 -62 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 80 0 0 {name=Moa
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
C {lab_pin.sym} 1880 80 0 0 {name=l_Moa_G sig_type=std_logic lab=da}
C {lab_pin.sym} 1920 80 0 1 {name=l_Moa_B sig_type=std_logic lab=vdd}
T {sources (i_a + I_Mca)/8; 4.2 um2 a finger since this ratio
sets most of the main-to-copy match, W/L 2.7 for V_DS margin
in the copies, whose drain is at x} 1840 -62 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 80 0 1 {name=Mdb
L=2
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=8 m=8
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1480 80 0 0 {name=l_Mdb_B sig_type=std_logic lab=vdd}
T {eight fingers against Mob's one} 1330 -37 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 80 0 0 {name=Mob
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
C {lab_pin.sym} 1680 80 0 1 {name=l_Mob_B sig_type=std_logic lab=vdd}
T {(i_b + I_Mcb)/8 into
the NMOS mirror} 1600 -37 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1040 0 1 {name=Mnd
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
C {lab_pin.sym} 1680 1040 0 0 {name=l_Mnd_B sig_type=std_logic lab=vss}
T {NMOS mirror 1:1, plain nfet
for its A_VT; its gate comes
from Mndc's drain, so that
Mnd stands at Mno's V_DS} 1500 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1040 0 0 {name=Mno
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
C {lab_pin.sym} 1920 1040 0 1 {name=l_Mno_B sig_type=std_logic lab=vss}
T {sinks (i_b + I_Mcb)/8} 2025 1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 560 0 0 {name=Mnc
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
C {lab_pin.sym} 1880 560 0 0 {name=l_Mnc_G sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1920 560 0 1 {name=l_Mnc_B sig_type=std_logic lab=vss}
T {cascode at vbt: the copies (drain at x, 1.0 to
1.35 V) and the main cell (~0.6 V) sink alike;
lvt and wide, so that Mno keeps its V_DS margin} 1940 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 220 0 0 {name=Cf model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 190 0 0 {name=l_Cf_c0 sig_type=std_logic lab=out}
T {C_f, one 50 fF MIM unit} 2060 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1040 0 1 {name=Mtb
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
C {lab_pin.sym} 1520 1040 0 1 {name=l_Mtb_G sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1480 1040 0 0 {name=l_Mtb_B sig_type=std_logic lab=vss}
T {tail of Mb, its twin} 1380 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 510 0 0 {name=Rdeg
W=0.35
L=880
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 540 510 0 0 {name=l_Rdeg_B sig_type=std_logic lab=vss}
T {R_deg alone in range 0: F =
1 + n g_m R/2 = 2.7 to 4.0
over the corners (least at
70 C, passives low); the
switched branches below keep
F, and so the linear range,
alike in every range (fbcell);
no current at balance, so no
headroom is lost; 0.35 um
high-po, the model Magic
extracts} 510 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 560 0 1 {name=Mndc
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
C {lab_pin.sym} 1720 560 0 1 {name=l_Mndc_G sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1680 560 0 0 {name=l_Mndc_B sig_type=std_logic lab=vss}
T {Mnc's twin over the mirror's
diode: Mnd's V_DS is then
Mno's, where it was a V_GS
against 0.15 V, which cost
7 % of the mirror ratio
(doc/failures.md)} 1500 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 510 0 0 {name=Rdeg1a
W=0.35
L=440
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 740 510 0 0 {name=l_Rdeg1a_B sig_type=std_logic lab=vss}
T {range pin rng0 adds R_deg's
twin in parallel, rng1 half of
R_deg (twice its conductance):
the conductance between the
sources is 1, 2, 3, 4 times
R_deg's with the tail, so F
and the linear range stay
those of range 0 and g_f
follows the tail in every range} 720 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 610 0 0 {name=Msw1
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
C {lab_pin.sym} 760 610 0 1 {name=l_Msw1_B sig_type=std_logic lab=vss}
T {switch amid its branch, where
both ends stand at the sources'
common level (0.15 to 0.3 V):
full overdrive at 1.62 V, 2.4 to
4 kohm on, under 0.5 % of the
branch} 720 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 710 0 0 {name=Rdeg1b
W=0.35
L=440
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 740 710 0 0 {name=l_Rdeg1b_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 510 0 0 {name=Rdeg2a
W=0.35
L=220
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 510 0 0 {name=l_Rdeg2a_B sig_type=std_logic lab=vss}
T {half of R_deg each side: twice
its conductance, with rng1} 940 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 610 0 0 {name=Msw2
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
C {lab_pin.sym} 980 610 0 1 {name=l_Msw2_B sig_type=std_logic lab=vss}
T {the same switch; on resistance
1 % of its branch's 0.44 Mohm} 940 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 710 0 0 {name=Rdeg2b
W=0.35
L=220
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 710 0 0 {name=l_Rdeg2b_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 560 0 0 {name=Cdga model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
T {lead across the degeneration, two 60 fF
MIMs head to tail, so that each source sees
one bottom plate: the zero 1/(R_deg C)
follows the switched R_deg, so it stands at
the same fraction of the reset crossover
g_f/(2 pi C_f) in every range and offsets
the mirror poles' lag there (doc/failures.md, 37)} 1140 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 680 2 1 {name=Cdgb model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
