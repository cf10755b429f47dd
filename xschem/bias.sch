v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias  mirrors, feedback tail reference, range switches, filtered references} 0 -160 0 0 0.5 0.5 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=iref}
C {iopin.sym} 0 40 0 0 {name=p2 lab=rng0}
C {iopin.sym} 0 80 0 0 {name=p3 lab=rng1}
C {iopin.sym} 0 120 0 0 {name=p4 lab=ipre}
C {iopin.sym} 0 160 0 0 {name=p5 lab=ish}
C {iopin.sym} 0 200 0 0 {name=p6 lab=ibuf}
C {iopin.sym} 0 240 0 0 {name=p7 lab=vbt}
C {iopin.sym} 0 280 0 0 {name=p8 lab=vref_fb}
C {iopin.sym} 0 320 0 0 {name=p9 lab=vref_sh}
C {iopin.sym} 0 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} 0 400 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mn0
L=2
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
C {lab_pin.sym} 420 -30 0 0 {name=l_Mn0_D sig_type=std_logic lab=n0}
C {lab_pin.sym} 380 0 0 1 {name=l_Mn0_G sig_type=std_logic lab=iref}
C {lab_pin.sym} 420 30 0 0 {name=l_Mn0_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l_Mn0_B sig_type=std_logic lab=vss}
T {reference device; its gate is the pin, so the pin sits one V_GS up (~0.8 V at ss_cold)} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=Mn0c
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
C {lab_pin.sym} 940 -30 0 0 {name=l_Mn0c_D sig_type=std_logic lab=iref}
C {lab_pin.sym} 900 0 0 1 {name=l_Mn0c_G sig_type=std_logic lab=vcn}
C {lab_pin.sym} 940 30 0 0 {name=l_Mn0c_S sig_type=std_logic lab=n0}
C {lab_pin.sym} 940 0 0 0 {name=l_Mn0c_B sig_type=std_logic lab=vss}
T {wide-swing cascode: the reference sees the outputs' V_DS} 980 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=Mnpre
L=2
W=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 -30 0 0 {name=l_Mnpre_D sig_type=std_logic lab=npre}
C {lab_pin.sym} 1420 0 0 1 {name=l_Mnpre_G sig_type=std_logic lab=iref}
C {lab_pin.sym} 1460 30 0 0 {name=l_Mnpre_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=l_Mnpre_B sig_type=std_logic lab=vss}
T {25 uA for the preamplifier} 1500 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 0 0 0 {name=Mnprec
L=1
W=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1980 -30 0 0 {name=l_Mnprec_D sig_type=std_logic lab=ipre}
C {lab_pin.sym} 1940 0 0 1 {name=l_Mnprec_G sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1980 30 0 0 {name=l_Mnprec_S sig_type=std_logic lab=npre}
C {lab_pin.sym} 1980 0 0 0 {name=l_Mnprec_B sig_type=std_logic lab=vss}
T {cascode} 2020 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=Mn1
L=2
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
C {lab_pin.sym} 420 190 0 0 {name=l_Mn1_D sig_type=std_logic lab=p0}
C {lab_pin.sym} 380 220 0 1 {name=l_Mn1_G sig_type=std_logic lab=iref}
C {lab_pin.sym} 420 250 0 0 {name=l_Mn1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 220 0 0 {name=l_Mn1_B sig_type=std_logic lab=vss}
T {10 uA into the PMOS reference; not cascoded, so the bias has no zero-current state} 460 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 220 0 0 {name=Mp0
L=2
W=32
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 940 250 0 0 {name=l_Mp0_D sig_type=std_logic lab=p0}
C {lab_pin.sym} 900 220 0 1 {name=l_Mp0_G sig_type=std_logic lab=p0}
C {lab_pin.sym} 940 190 0 0 {name=l_Mp0_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 220 0 0 {name=l_Mp0_B sig_type=std_logic lab=vdd}
T {PMOS reference, lvt for headroom at 1.62 V; W 32 so that V_DSAT of the bank stays near 0.19 V at ff, 70 C, and Mpsr keeps its margin} 980 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 220 0 0 {name=Mpcn
L=2
W=6.4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1460 250 0 0 {name=l_Mpcn_D sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1420 220 0 1 {name=l_Mpcn_G sig_type=std_logic lab=p0}
C {lab_pin.sym} 1460 190 0 0 {name=l_Mpcn_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 220 0 0 {name=l_Mpcn_B sig_type=std_logic lab=vdd}
T {2 uA into the cascode bias} 1500 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 220 0 0 {name=Mncn
L=8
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
C {lab_pin.sym} 1980 190 0 0 {name=l_Mncn_D sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1940 220 0 1 {name=l_Mncn_G sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1980 250 0 0 {name=l_Mncn_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 220 0 0 {name=l_Mncn_B sig_type=std_logic lab=vss}
T {cascode gate bias, V_GS + ~0.2 V: the mirrors keep ~0.2 V of V_DS} 2020 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 440 0 0 {name=Mpsh
L=2
W=32
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 470 0 0 {name=l_Mpsh_D sig_type=std_logic lab=ish}
C {lab_pin.sym} 380 440 0 1 {name=l_Mpsh_G sig_type=std_logic lab=p0}
C {lab_pin.sym} 420 410 0 0 {name=l_Mpsh_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 440 0 0 {name=l_Mpsh_B sig_type=std_logic lab=vdd}
T {10 uA to the shaper amplifier} 460 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 440 0 0 {name=Mpbuf
L=2
W=32
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 940 470 0 0 {name=l_Mpbuf_D sig_type=std_logic lab=ibuf}
C {lab_pin.sym} 900 440 0 1 {name=l_Mpbuf_G sig_type=std_logic lab=p0}
C {lab_pin.sym} 940 410 0 0 {name=l_Mpbuf_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 440 0 0 {name=l_Mpbuf_B sig_type=std_logic lab=vdd}
T {10 uA to the buffer} 980 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 440 0 0 {name=Mpfb
L=2
W=6.4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1460 470 0 0 {name=l_Mpfb_D sig_type=std_logic lab=vfb_raw}
C {lab_pin.sym} 1420 440 0 1 {name=l_Mpfb_G sig_type=std_logic lab=p0}
C {lab_pin.sym} 1460 410 0 0 {name=l_Mpfb_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 440 0 0 {name=l_Mpfb_B sig_type=std_logic lab=vdd}
T {2 uA into the vref_fb replica} 1500 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 440 0 0 {name=Mfbr
L=0.5
W=20
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1980 410 0 0 {name=l_Mfbr_D sig_type=std_logic lab=vfb_raw}
C {lab_pin.sym} 1940 440 0 1 {name=l_Mfbr_G sig_type=std_logic lab=vfb_raw}
C {lab_pin.sym} 1980 470 0 0 {name=l_Mfbr_S sig_type=std_logic lab=nfb}
C {lab_pin.sym} 1980 440 0 0 {name=l_Mfbr_B sig_type=std_logic lab=vss}
T {replica of the feedback pair's V_GS, so vref_fb tracks it over corners} 2020 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 660 0 0 {name=Rfb
W=0.35
L=75
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 630 0 0 {name=l_Rfb_P sig_type=std_logic lab=nfb}
C {lab_pin.sym} 400 690 0 0 {name=l_Rfb_M sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 660 0 1 {name=l_Rfb_B sig_type=std_logic lab=vss}
T {70 kohm: with the density step the tail node sits ~0.2 V up} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 660 0 0 {name=Mpsr
L=2
W=16
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 940 690 0 0 {name=l_Mpsr_D sig_type=std_logic lab=vsh_raw}
C {lab_pin.sym} 900 660 0 1 {name=l_Mpsr_G sig_type=std_logic lab=p0}
C {lab_pin.sym} 940 630 0 0 {name=l_Mpsr_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 660 0 0 {name=l_Mpsr_B sig_type=std_logic lab=vdd}
T {5 uA into Rsh} 980 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 660 0 0 {name=Rsh
W=0.35
L=210
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1440 630 0 0 {name=l_Rsh_P sig_type=std_logic lab=vsh_raw}
C {lab_pin.sym} 1440 690 0 0 {name=l_Rsh_M sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 660 0 1 {name=l_Rsh_B sig_type=std_logic lab=vss}
T {~215 kohm with the heads of its 10 drawn segments (0.35 um high-po, the model Magic extracts): vref_sh ~1.1 V from vss, 1.3 V with passives high, so that the shaper output device keeps 50 mV at 1.62 V} 1500 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1960 660 0 0 {name=Rffb
W=0.35
L=215
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1960 630 0 0 {name=l_Rffb_P sig_type=std_logic lab=vfb_raw}
C {lab_pin.sym} 1960 690 0 0 {name=l_Rffb_M sig_type=std_logic lab=vref_fb}
C {lab_pin.sym} 1940 660 0 1 {name=l_Rffb_B sig_type=std_logic lab=vss}
T {200 kohm filter, 0.2 us with Cfb} 2020 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 880 0 0 {name=Cfb model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 850 0 0 {name=l_Cfb_c0 sig_type=std_logic lab=vref_fb}
C {lab_pin.sym} 400 910 0 0 {name=l_Cfb_c1 sig_type=std_logic lab=vss}
T {1 pF} 460 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 880 0 0 {name=Rfsh
W=0.35
L=215
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 920 850 0 0 {name=l_Rfsh_P sig_type=std_logic lab=vsh_raw}
C {lab_pin.sym} 920 910 0 0 {name=l_Rfsh_M sig_type=std_logic lab=vref_sh}
C {lab_pin.sym} 900 880 0 1 {name=l_Rfsh_B sig_type=std_logic lab=vss}
T {200 kohm filter, 0.2 us with Csh} 980 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 880 0 0 {name=Csh model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 850 0 0 {name=l_Csh_c0 sig_type=std_logic lab=vref_sh}
C {lab_pin.sym} 1440 910 0 0 {name=l_Csh_c1 sig_type=std_logic lab=vss}
T {1 pF} 1500 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 880 0 0 {name=Mpt0
L=4
W=3.2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1980 910 0 0 {name=l_Mpt0_D sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1940 880 0 1 {name=l_Mpt0_G sig_type=std_logic lab=p0}
C {lab_pin.sym} 1980 850 0 0 {name=l_Mpt0_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 880 0 0 {name=l_Mpt0_B sig_type=std_logic lab=vdd}
T {range 0: one reference unit, ~0.55 uA} 2020 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1100 0 0 {name=Mpt1
L=4
W=3.2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 1130 0 0 {name=l_Mpt1_D sig_type=std_logic lab=vbt}
C {lab_pin.sym} 380 1100 0 1 {name=l_Mpt1_G sig_type=std_logic lab=g1}
C {lab_pin.sym} 420 1070 0 0 {name=l_Mpt1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1100 0 0 {name=l_Mpt1_B sig_type=std_logic lab=vdd}
T {one more unit when rng0 is high; switched at its gate, so no switch carries its current} 460 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 1100 0 0 {name=Mpt2
L=4
W=3.2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=2 m=2
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 940 1130 0 0 {name=l_Mpt2_D sig_type=std_logic lab=vbt}
C {lab_pin.sym} 900 1100 0 1 {name=l_Mpt2_G sig_type=std_logic lab=g2}
C {lab_pin.sym} 940 1070 0 0 {name=l_Mpt2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1100 0 0 {name=l_Mpt2_B sig_type=std_logic lab=vdd}
T {two more units when rng1 is high} 980 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1100 0 0 {name=Mi0p
L=0.5
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 1130 0 0 {name=l_Mi0p_D sig_type=std_logic lab=rng0b}
C {lab_pin.sym} 1420 1100 0 1 {name=l_Mi0p_G sig_type=std_logic lab=rng0}
C {lab_pin.sym} 1460 1070 0 0 {name=l_Mi0p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 1100 0 0 {name=l_Mi0p_B sig_type=std_logic lab=vdd}
T {inverter of the static strap rng0} 1500 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1100 0 0 {name=Mi0n
L=0.5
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
C {lab_pin.sym} 1980 1070 0 0 {name=l_Mi0n_D sig_type=std_logic lab=rng0b}
C {lab_pin.sym} 1940 1100 0 1 {name=l_Mi0n_G sig_type=std_logic lab=rng0}
C {lab_pin.sym} 1980 1130 0 0 {name=l_Mi0n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 1100 0 0 {name=l_Mi0n_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1320 0 0 {name=Ms1p
L=0.5
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 1350 0 0 {name=l_Ms1p_D sig_type=std_logic lab=g1}
C {lab_pin.sym} 380 1320 0 1 {name=l_Ms1p_G sig_type=std_logic lab=rng0b}
C {lab_pin.sym} 420 1290 0 0 {name=l_Ms1p_S sig_type=std_logic lab=p0}
C {lab_pin.sym} 420 1320 0 0 {name=l_Ms1p_B sig_type=std_logic lab=vdd}
T {pass gate from p0 to g1; it carries no DC current, so a weak V_GS only slows the settling} 460 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1320 0 0 {name=Ms1n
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
C {lab_pin.sym} 940 1290 0 0 {name=l_Ms1n_D sig_type=std_logic lab=g1}
C {lab_pin.sym} 900 1320 0 1 {name=l_Ms1n_G sig_type=std_logic lab=rng0}
C {lab_pin.sym} 940 1350 0 0 {name=l_Ms1n_S sig_type=std_logic lab=p0}
C {lab_pin.sym} 940 1320 0 0 {name=l_Ms1n_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1320 0 0 {name=Mu1
L=0.5
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 1350 0 0 {name=l_Mu1_D sig_type=std_logic lab=g1}
C {lab_pin.sym} 1420 1320 0 1 {name=l_Mu1_G sig_type=std_logic lab=rng0}
C {lab_pin.sym} 1460 1290 0 0 {name=l_Mu1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 1320 0 0 {name=l_Mu1_B sig_type=std_logic lab=vdd}
T {holds g1 at vdd, Mpt1 off, while rng0 is low} 1500 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 1320 0 0 {name=Mi1p
L=0.5
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1980 1350 0 0 {name=l_Mi1p_D sig_type=std_logic lab=rng1b}
C {lab_pin.sym} 1940 1320 0 1 {name=l_Mi1p_G sig_type=std_logic lab=rng1}
C {lab_pin.sym} 1980 1290 0 0 {name=l_Mi1p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 1320 0 0 {name=l_Mi1p_B sig_type=std_logic lab=vdd}
T {inverter of the static strap rng1} 2020 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1540 0 0 {name=Mi1n
L=0.5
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
C {lab_pin.sym} 420 1510 0 0 {name=l_Mi1n_D sig_type=std_logic lab=rng1b}
C {lab_pin.sym} 380 1540 0 1 {name=l_Mi1n_G sig_type=std_logic lab=rng1}
C {lab_pin.sym} 420 1570 0 0 {name=l_Mi1n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1540 0 0 {name=l_Mi1n_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 1540 0 0 {name=Ms2p
L=0.5
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 940 1570 0 0 {name=l_Ms2p_D sig_type=std_logic lab=g2}
C {lab_pin.sym} 900 1540 0 1 {name=l_Ms2p_G sig_type=std_logic lab=rng1b}
C {lab_pin.sym} 940 1510 0 0 {name=l_Ms2p_S sig_type=std_logic lab=p0}
C {lab_pin.sym} 940 1540 0 0 {name=l_Ms2p_B sig_type=std_logic lab=vdd}
T {pass gate from p0 to g2; it carries no DC current, so a weak V_GS only slows the settling} 980 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1540 0 0 {name=Ms2n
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
C {lab_pin.sym} 1460 1510 0 0 {name=l_Ms2n_D sig_type=std_logic lab=g2}
C {lab_pin.sym} 1420 1540 0 1 {name=l_Ms2n_G sig_type=std_logic lab=rng1}
C {lab_pin.sym} 1460 1570 0 0 {name=l_Ms2n_S sig_type=std_logic lab=p0}
C {lab_pin.sym} 1460 1540 0 0 {name=l_Ms2n_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1960 1540 0 0 {name=Mu2
L=0.5
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1980 1570 0 0 {name=l_Mu2_D sig_type=std_logic lab=g2}
C {lab_pin.sym} 1940 1540 0 1 {name=l_Mu2_G sig_type=std_logic lab=rng1}
C {lab_pin.sym} 1980 1510 0 0 {name=l_Mu2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 1540 0 0 {name=l_Mu2_B sig_type=std_logic lab=vdd}
T {holds g2 at vdd, Mpt2 off, while rng1 is low} 2020 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1760 0 0 {name=Mnt
L=3
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=28 m=28
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 1730 0 0 {name=l_Mnt_D sig_type=std_logic lab=vbt}
C {lab_pin.sym} 380 1760 0 1 {name=l_Mnt_G sig_type=std_logic lab=vbt}
C {lab_pin.sym} 420 1790 0 0 {name=l_Mnt_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1760 0 0 {name=l_Mnt_B sig_type=std_logic lab=vss}
T {tail reference: 28 units of the feedback tail unit; the tails and boost sinks of the feedback cells are multiples of it} 460 1740 0 0 0.2 0.2 {}
