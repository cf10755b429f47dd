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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=Ma
L=2
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l_Ma_D sig_type=std_logic lab=da}
C {lab_pin.sym} 380 0 0 1 {name=l_Ma_G sig_type=std_logic lab=out}
C {lab_pin.sym} 420 30 0 0 {name=l_Ma_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l_Ma_B sig_type=std_logic lab=vss}
T {pair, weak inversion: g = I_tail/(2 n U_T), so g_f follows the tail} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 0 0 0 {name=Mb
L=2
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 940 -30 0 0 {name=l_Mb_D sig_type=std_logic lab=db}
C {lab_pin.sym} 900 0 0 1 {name=l_Mb_G sig_type=std_logic lab=vref}
C {lab_pin.sym} 940 30 0 0 {name=l_Mb_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 940 0 0 0 {name=l_Mb_B sig_type=std_logic lab=vss}
T {pair; lvt keeps the tail node near 0.2 V with vref_fb = V_GS + 0.2 V} 980 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=Mt
L=8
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
C {lab_pin.sym} 1460 -30 0 0 {name=l_Mt_D sig_type=std_logic lab=tail}
C {lab_pin.sym} 1420 0 0 1 {name=l_Mt_G sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1460 30 0 0 {name=l_Mt_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=l_Mt_B sig_type=std_logic lab=vss}
T {tail, 1/7 of the 1 uA bias unit (~120 nA at range 0, measured)} 1500 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 220 0 0 {name=Mda
L=2
W=16
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 250 0 0 {name=l_Mda_D sig_type=std_logic lab=da}
C {lab_pin.sym} 380 220 0 1 {name=l_Mda_G sig_type=std_logic lab=da}
C {lab_pin.sym} 420 190 0 0 {name=l_Mda_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 220 0 0 {name=l_Mda_B sig_type=std_logic lab=vdd}
T {four 4 um fingers against Moa's one: i_a/4; plain pfet for its A_VT of ~6 mV um, da still ~0.6 V at ss_cold} 460 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 220 0 0 {name=Moa
L=2
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 940 250 0 0 {name=l_Moa_D sig_type=std_logic lab=in}
C {lab_pin.sym} 900 220 0 1 {name=l_Moa_G sig_type=std_logic lab=da}
C {lab_pin.sym} 940 190 0 0 {name=l_Moa_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 220 0 0 {name=l_Moa_B sig_type=std_logic lab=vdd}
T {sources i_a/4; g_f = I_tail/(8 n U_T), ~0.4 uS at range 0 (tau_f ~125 ns); 8 um2 a finger for the main-to-copy match} 980 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 220 0 0 {name=Mdb
L=2
W=16
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 250 0 0 {name=l_Mdb_D sig_type=std_logic lab=db}
C {lab_pin.sym} 1420 220 0 1 {name=l_Mdb_G sig_type=std_logic lab=db}
C {lab_pin.sym} 1460 190 0 0 {name=l_Mdb_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 220 0 0 {name=l_Mdb_B sig_type=std_logic lab=vdd}
T {four fingers against Mob's one} 1500 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 440 0 0 {name=Mob
L=2
W=4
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
T {i_b/4 into the NMOS mirror} 460 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 440 0 0 {name=Mnd
L=2
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 940 410 0 0 {name=l_Mnd_D sig_type=std_logic lab=nb}
C {lab_pin.sym} 900 440 0 1 {name=l_Mnd_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 940 470 0 0 {name=l_Mnd_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 440 0 0 {name=l_Mnd_B sig_type=std_logic lab=vss}
T {NMOS mirror, lvt (no voff spread), 8 um2} 980 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 440 0 0 {name=Mno
L=2
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1460 410 0 0 {name=l_Mno_D sig_type=std_logic lab=nc}
C {lab_pin.sym} 1420 440 0 1 {name=l_Mno_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 1460 470 0 0 {name=l_Mno_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 440 0 0 {name=l_Mno_B sig_type=std_logic lab=vss}
T {sinks i_b/4} 1500 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 660 0 0 {name=Mnc
L=0.5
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
C {lab_pin.sym} 420 630 0 0 {name=l_Mnc_D sig_type=std_logic lab=in}
C {lab_pin.sym} 380 660 0 1 {name=l_Mnc_G sig_type=std_logic lab=vbt}
C {lab_pin.sym} 420 690 0 0 {name=l_Mnc_S sig_type=std_logic lab=nc}
C {lab_pin.sym} 420 660 0 0 {name=l_Mnc_B sig_type=std_logic lab=vss}
T {cascode at vbt: the copies (out at ~1.25 V) and the main cell (~0.6 V) sink alike} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 660 0 0 {name=Cf model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l_Cf_c0 sig_type=std_logic lab=out}
C {lab_pin.sym} 920 690 0 0 {name=l_Cf_c1 sig_type=std_logic lab=in}
T {C_f, one 50 fF MIM unit} 980 640 0 0 0.2 0.2 {}
