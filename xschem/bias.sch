v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias  mirrors, feedback tail reference, range switches, filtered references} 0 -160 0 0 0.5 0.5 {}
C {iopin.sym} 200 640 0 1 {name=p1 lab=iref}
C {iopin.sym} 3700 620 0 1 {name=p2 lab=rng0}
C {iopin.sym} 6360 620 0 0 {name=p3 lab=rng1}
C {iopin.sym} 1520 600 0 0 {name=p4 lab=ipre}
C {iopin.sym} 1920 300 0 0 {name=p5 lab=ish}
C {iopin.sym} 2800 300 0 0 {name=p6 lab=ibuf}
C {iopin.sym} 5040 540 0 0 {name=p7 lab=vbt}
C {iopin.sym} 3440 340 0 0 {name=p8 lab=vref_fb}
C {iopin.sym} 2560 400 0 0 {name=p9 lab=vref_sh}
C {iopin.sym} 100 0 0 1 {name=p10 lab=vdd}
C {iopin.sym} 100 940 0 1 {name=p11 lab=vss}
T {reference: iref in; p0 (PMOS mirror gate) and vcn (cascode gate) out} 120 -80 0 0 0.3 0.3 {}
T {preamplifier} 1420 -80 0 0 0.3 0.3 {}
T {shaper: ish, vref_sh} 1840 -80 0 0 0.3 0.3 {}
T {buffer} 2720 -80 0 0 0.3 0.3 {}
T {feedback: vref_fb} 3000 -80 0 0 0.3 0.3 {}
T {feedback tail reference vbt and its range-switched units (rng0 at the left, rng1 at the right)} 3560 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 700 0 1 {name=Mn0c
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
N 540 700 430 700 {lab=vss}
C {lab_pin.sym} 430 700 0 0 {name=l_Mn0c_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 800 0 1 {name=Mn0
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
N 540 830 540 940 {lab=vss}
N 540 800 430 800 {lab=vss}
C {lab_pin.sym} 430 800 0 0 {name=l_Mn0_B sig_type=std_logic lab=vss}
N 200 640 540 640 {lab=iref}
N 540 640 540 670 {lab=iref}
N 540 640 620 640 {lab=iref}
N 620 640 620 800 {lab=iref}
N 580 800 620 800 {lab=iref}
N 620 800 780 800 {lab=iref}
N 780 800 780 880 {lab=iref}
N 780 880 1420 880 {lab=iref}
N 1420 880 1420 800 {lab=iref}
N 540 730 540 750 {lab=n0}
N 540 750 540 770 {lab=n0}
C {lab_pin.sym} 540 750 0 0 {name=l_n0 sig_type=std_logic lab=n0}
T {wide-swing cascode: the reference sees
the outputs' V_DS} 80 676 0 0 0.2 0.2 {}
T {reference device; its gate is the pin,
so the pin sits one V_GS up
(~0.8 V at ss_cold)} 80 776 0 0 0.2 0.2 {}
N 580 700 1040 700 {lab=vcn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 120 0 0 {name=Mp0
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
N 820 90 820 0 {lab=vdd}
N 820 120 930 120 {lab=vdd}
C {lab_pin.sym} 930 120 0 1 {name=l_Mp0_B sig_type=std_logic lab=vdd}
N 780 40 780 120 {lab=p0}
N 780 120 780 180 {lab=p0}
N 780 180 820 180 {lab=p0}
N 820 150 820 180 {lab=p0}
N 820 180 820 300 {lab=p0}
N 820 300 820 770 {lab=p0}
C {lab_pin.sym} 820 300 0 1 {name=l_p0a sig_type=std_logic lab=p0}
T {PMOS reference, lvt for headroom at
1.62 V; W 32 so that V_DSAT of the
bank stays near 0.19 V at ff, 70 C,
and Mpsr keeps its margin} 840 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=Mn1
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
N 820 830 820 940 {lab=vss}
N 820 800 930 800 {lab=vss}
C {lab_pin.sym} 930 800 0 1 {name=l_Mn1_B sig_type=std_logic lab=vss}
T {10 uA into the PMOS
reference; not cascoded,
so the bias has no
zero-current state} 630 718 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 120 0 0 {name=Mpcn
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
N 1080 90 1080 0 {lab=vdd}
N 1080 120 1190 120 {lab=vdd}
C {lab_pin.sym} 1190 120 0 1 {name=l_Mpcn_B sig_type=std_logic lab=vdd}
N 1040 120 1040 40 {lab=p0}
T {2 uA into the cascode bias} 1100 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 700 0 0 {name=Mncn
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
N 1080 730 1080 940 {lab=vss}
N 1080 700 1190 700 {lab=vss}
C {lab_pin.sym} 1190 700 0 1 {name=l_Mncn_B sig_type=std_logic lab=vss}
N 1080 150 1080 650 {lab=vcn}
N 1080 650 1080 670 {lab=vcn}
N 1040 700 1040 650 {lab=vcn}
N 1040 650 1080 650 {lab=vcn}
N 1080 650 1260 650 {lab=vcn}
N 1260 650 1420 650 {lab=vcn}
N 1420 650 1420 700 {lab=vcn}
C {lab_pin.sym} 1260 650 0 1 {name=l_vcn sig_type=std_logic lab=vcn}
T {cascode gate bias, V_GS + ~0.2 V: the mirrors
keep ~0.2 V of V_DS} 1100 596 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 700 0 0 {name=Mnprec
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
N 1460 700 1570 700 {lab=vss}
C {lab_pin.sym} 1570 700 0 1 {name=l_Mnprec_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 800 0 0 {name=Mnpre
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
N 1460 830 1460 940 {lab=vss}
N 1460 800 1570 800 {lab=vss}
C {lab_pin.sym} 1570 800 0 1 {name=l_Mnpre_B sig_type=std_logic lab=vss}
N 1460 730 1460 750 {lab=npre}
N 1460 750 1460 770 {lab=npre}
C {lab_pin.sym} 1460 750 0 1 {name=l_npre sig_type=std_logic lab=npre}
N 1460 670 1460 600 {lab=ipre}
N 1460 600 1520 600 {lab=ipre}
T {cascode} 1620 690 0 0 0.2 0.2 {}
T {25 uA for the preamplifier} 1620 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 120 0 0 {name=Mpsh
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
N 1880 90 1880 0 {lab=vdd}
N 1880 120 1990 120 {lab=vdd}
C {lab_pin.sym} 1990 120 0 1 {name=l_Mpsh_B sig_type=std_logic lab=vdd}
N 1840 120 1840 40 {lab=p0}
N 1880 150 1880 300 {lab=ish}
N 1880 300 1920 300 {lab=ish}
T {10 uA to the shaper amplifier} 1900 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2140 120 0 0 {name=Mpsr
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
N 2160 90 2160 0 {lab=vdd}
N 2160 120 2270 120 {lab=vdd}
C {lab_pin.sym} 2270 120 0 1 {name=l_Mpsr_B sig_type=std_logic lab=vdd}
N 2120 120 2120 40 {lab=p0}
N 2160 150 2160 260 {lab=vsh_raw}
N 2160 260 2160 400 {lab=vsh_raw}
N 2160 400 2160 530 {lab=vsh_raw}
C {lab_pin.sym} 2160 260 0 1 {name=l_vsh_raw sig_type=std_logic lab=vsh_raw}
N 2160 400 2230 400 {lab=vsh_raw}
T {5 uA into Rsh} 2180 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2160 560 0 0 {name=Rsh
W=0.35
L=210
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 2140 560 2080 560 {lab=vss}
C {lab_pin.sym} 2080 560 0 0 {name=l_Rsh_B sig_type=std_logic lab=vss}
N 2160 590 2160 940 {lab=vss}
T {~215 kohm with the heads of its
10 drawn segments (0.35 um
high-po, the model Magic
extracts): vref_sh ~1.1 V from
vss, 1.3 V with passives high, so
that the shaper output device
keeps 50 mV at 1.62 V} 1860 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2260 400 3 0 {name=Rfsh
W=0.35
L=215
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 2260 420 2260 440 {lab=vss}
C {lab_pin.sym} 2260 440 0 1 {name=l_Rfsh_B sig_type=std_logic lab=vss}
T {200 kohm filter, 0.2 us with Csh} 2200 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 460 0 0 {name=Csh model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 2290 400 2480 400 {lab=vref_sh}
N 2480 400 2480 430 {lab=vref_sh}
N 2480 400 2560 400 {lab=vref_sh}
N 2480 490 2480 940 {lab=vss}
T {1 pF} 2580 462 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2740 120 0 0 {name=Mpbuf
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
N 2760 90 2760 0 {lab=vdd}
N 2760 120 2870 120 {lab=vdd}
C {lab_pin.sym} 2870 120 0 1 {name=l_Mpbuf_B sig_type=std_logic lab=vdd}
N 2720 120 2720 40 {lab=p0}
N 2760 150 2760 300 {lab=ibuf}
N 2760 300 2800 300 {lab=ibuf}
T {10 uA to the buffer} 2780 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 120 0 0 {name=Mpfb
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
N 3060 90 3060 0 {lab=vdd}
N 3060 120 3170 120 {lab=vdd}
C {lab_pin.sym} 3170 120 0 1 {name=l_Mpfb_B sig_type=std_logic lab=vdd}
N 3020 120 3020 40 {lab=p0}
T {2 uA into the vref_fb replica} 3080 170 0 0 0.2 0.2 {}
N 3060 150 3060 260 {lab=vfb_raw}
N 3060 260 3060 340 {lab=vfb_raw}
N 3060 340 3060 420 {lab=vfb_raw}
N 3060 420 3060 450 {lab=vfb_raw}
C {lab_pin.sym} 3060 260 0 1 {name=l_vfb_raw sig_type=std_logic lab=vfb_raw}
N 3020 480 3020 420 {lab=vfb_raw}
N 3020 420 3060 420 {lab=vfb_raw}
N 3060 340 3130 340 {lab=vfb_raw}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3040 480 0 0 {name=Mfbr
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
N 3060 480 3170 480 {lab=vss}
C {lab_pin.sym} 3170 480 0 1 {name=l_Mfbr_B sig_type=std_logic lab=vss}
T {replica of the feedback pair's
V_GS, so vref_fb tracks it over
corners} 2825 456 0 0 0.2 0.2 {}
N 3060 510 3060 540 {lab=nfb}
N 3060 540 3060 570 {lab=nfb}
C {lab_pin.sym} 3060 540 0 1 {name=l_nfb sig_type=std_logic lab=nfb}
C {sky130_fd_pr/res_high_po_0p35.sym} 3060 600 0 0 {name=Rfb
W=0.35
L=75
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 3040 600 2980 600 {lab=vss}
C {lab_pin.sym} 2980 600 0 0 {name=l_Rfb_B sig_type=std_logic lab=vss}
N 3060 630 3060 940 {lab=vss}
T {70 kohm: with the density step
the tail node sits ~0.2 V up} 3176 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3160 340 3 0 {name=Rffb
W=0.35
L=215
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 3160 360 3160 380 {lab=vss}
C {lab_pin.sym} 3160 380 0 1 {name=l_Rffb_B sig_type=std_logic lab=vss}
T {200 kohm filter, 0.2 us with Cfb} 3100 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3360 400 0 0 {name=Cfb model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 3190 340 3360 340 {lab=vref_fb}
N 3360 340 3360 370 {lab=vref_fb}
N 3360 340 3440 340 {lab=vref_fb}
N 3360 430 3360 940 {lab=vss}
T {1 pF} 3470 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 120 0 0 {name=Mi0p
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
N 3820 90 3820 0 {lab=vdd}
N 3820 120 3930 120 {lab=vdd}
C {lab_pin.sym} 3930 120 0 1 {name=l_Mi0p_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3800 800 0 0 {name=Mi0n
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
N 3820 830 3820 940 {lab=vss}
N 3820 800 3930 800 {lab=vss}
C {lab_pin.sym} 3930 800 0 1 {name=l_Mi0n_B sig_type=std_logic lab=vss}
T {inverter of the static
strap rng0} 3560 536 0 0 0.2 0.2 {}
N 3700 620 3780 620 {lab=rng0}
N 3780 120 3780 620 {lab=rng0}
N 3780 620 3780 800 {lab=rng0}
N 3780 620 4240 620 {lab=rng0}
N 4240 620 4460 620 {lab=rng0}
N 4240 620 4240 420 {lab=rng0}
N 4460 620 4460 120 {lab=rng0}
N 3820 150 3820 300 {lab=rng0b}
N 3820 300 3820 420 {lab=rng0b}
N 3820 420 3820 770 {lab=rng0b}
C {lab_pin.sym} 3820 300 0 1 {name=l_rng0b sig_type=std_logic lab=rng0b}
N 3820 420 4000 420 {lab=rng0b}
C {sky130_fd_pr/pfet_01v8.sym} 4020 420 0 0 {name=Ms1p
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
N 4040 420 4150 420 {lab=vdd}
C {lab_pin.sym} 4150 420 0 1 {name=l_Ms1p_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4260 420 2 1 {name=Ms1n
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
N 4280 420 4390 420 {lab=vss}
C {lab_pin.sym} 4390 420 0 1 {name=l_Ms1n_B sig_type=std_logic lab=vss}
N 4040 390 4040 360 {lab=p0}
N 4040 360 4100 360 {lab=p0}
N 4100 360 4280 360 {lab=p0}
N 4280 360 4280 390 {lab=p0}
N 4100 40 4100 250 {lab=p0}
N 4100 250 4100 360 {lab=p0}
C {lab_pin.sym} 4100 250 0 1 {name=l_p0b sig_type=std_logic lab=p0}
N 4040 450 4040 480 {lab=g1}
N 4040 480 4280 480 {lab=g1}
N 4280 480 4280 450 {lab=g1}
N 4280 480 4500 480 {lab=g1}
N 4500 480 4680 480 {lab=g1}
N 4680 480 4680 300 {lab=g1}
N 4680 300 4680 120 {lab=g1}
C {lab_pin.sym} 4680 300 0 0 {name=l_g1 sig_type=std_logic lab=g1}
T {pass gate from p0 to g1; it carries no DC
current, so a weak V_GS only slows the settling} 3840 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4480 120 0 0 {name=Mu1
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
N 4500 90 4500 0 {lab=vdd}
N 4500 120 4610 120 {lab=vdd}
C {lab_pin.sym} 4610 120 0 1 {name=l_Mu1_B sig_type=std_logic lab=vdd}
N 4500 150 4500 480 {lab=g1}
T {holds g1 at vdd, Mpt1
off, while rng0 is low} 4520 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4700 120 0 0 {name=Mpt1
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
N 4720 90 4720 0 {lab=vdd}
N 4720 120 4830 120 {lab=vdd}
C {lab_pin.sym} 4830 120 0 1 {name=l_Mpt1_B sig_type=std_logic lab=vdd}
T {one more unit when rng0 is
high; switched at its gate,
so no switch carries its
current} 4740 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4960 120 0 0 {name=Mpt0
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
N 4980 90 4980 0 {lab=vdd}
N 4980 120 5090 120 {lab=vdd}
C {lab_pin.sym} 5090 120 0 1 {name=l_Mpt0_B sig_type=std_logic lab=vdd}
N 4940 120 4940 40 {lab=p0}
T {range 0: one reference
unit, ~0.55 uA} 5000 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5360 120 0 1 {name=Mpt2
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
N 5340 90 5340 0 {lab=vdd}
N 5340 120 5230 120 {lab=vdd}
C {lab_pin.sym} 5230 120 0 0 {name=l_Mpt2_B sig_type=std_logic lab=vdd}
T {two more units when
rng1 is high} 5400 330 0 0 0.2 0.2 {}
N 4720 150 4720 220 {lab=vbt}
N 4720 220 4980 220 {lab=vbt}
N 4980 220 5340 220 {lab=vbt}
N 5340 220 5340 150 {lab=vbt}
N 4980 150 4980 220 {lab=vbt}
N 4980 220 4980 540 {lab=vbt}
N 4980 540 4980 740 {lab=vbt}
N 4980 740 4980 770 {lab=vbt}
N 4980 540 5040 540 {lab=vbt}
N 4940 800 4940 740 {lab=vbt}
N 4940 740 4980 740 {lab=vbt}
C {sky130_fd_pr/nfet_01v8.sym} 4960 800 0 0 {name=Mnt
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
N 4980 830 4980 940 {lab=vss}
N 4980 800 5090 800 {lab=vss}
C {lab_pin.sym} 5090 800 0 1 {name=l_Mnt_B sig_type=std_logic lab=vss}
T {tail reference: 28 units of the feedback tail unit; the tails and
boost sinks of the feedback cells are multiples of it} 4500 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5580 120 0 0 {name=Mu2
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
N 5600 90 5600 0 {lab=vdd}
N 5600 120 5710 120 {lab=vdd}
C {lab_pin.sym} 5710 120 0 1 {name=l_Mu2_B sig_type=std_logic lab=vdd}
N 5600 150 5600 480 {lab=g2}
T {holds g2 at vdd, Mpt2
off, while rng1 is low} 5400 170 0 0 0.2 0.2 {}
N 5380 120 5380 300 {lab=g2}
N 5380 300 5380 480 {lab=g2}
C {lab_pin.sym} 5380 300 0 1 {name=l_g2 sig_type=std_logic lab=g2}
C {sky130_fd_pr/nfet_01v8.sym} 5800 420 2 0 {name=Ms2n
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
N 5780 420 5670 420 {lab=vss}
C {lab_pin.sym} 5670 420 0 0 {name=l_Ms2n_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6040 420 0 1 {name=Ms2p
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
N 6020 420 5910 420 {lab=vdd}
C {lab_pin.sym} 5910 420 0 0 {name=l_Ms2p_B sig_type=std_logic lab=vdd}
N 6020 390 6020 360 {lab=p0}
N 6020 360 5960 360 {lab=p0}
N 5960 360 5780 360 {lab=p0}
N 5780 360 5780 390 {lab=p0}
N 5960 40 5960 250 {lab=p0}
N 5960 250 5960 360 {lab=p0}
C {lab_pin.sym} 5960 250 0 0 {name=l_p0c sig_type=std_logic lab=p0}
N 6020 450 6020 480 {lab=g2}
N 6020 480 5780 480 {lab=g2}
N 5780 480 5780 450 {lab=g2}
N 5780 480 5600 480 {lab=g2}
N 5600 480 5380 480 {lab=g2}
T {pass gate from p0 to g2; it carries no DC
current, so a weak V_GS only slows the settling} 5960 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6260 120 0 1 {name=Mi1p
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
N 6240 90 6240 0 {lab=vdd}
N 6240 120 6130 120 {lab=vdd}
C {lab_pin.sym} 6130 120 0 0 {name=l_Mi1p_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6260 800 0 1 {name=Mi1n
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
N 6240 830 6240 940 {lab=vss}
N 6240 800 6130 800 {lab=vss}
C {lab_pin.sym} 6130 800 0 0 {name=l_Mi1n_B sig_type=std_logic lab=vss}
T {inverter of the static
strap rng1} 6300 536 0 0 0.2 0.2 {}
N 6360 620 6280 620 {lab=rng1}
N 6280 120 6280 620 {lab=rng1}
N 6280 620 6280 800 {lab=rng1}
N 6280 620 5820 620 {lab=rng1}
N 5820 620 5560 620 {lab=rng1}
N 5820 620 5820 420 {lab=rng1}
N 5560 620 5560 120 {lab=rng1}
N 6240 150 6240 300 {lab=rng1b}
N 6240 300 6240 420 {lab=rng1b}
N 6240 420 6240 770 {lab=rng1b}
C {lab_pin.sym} 6240 300 0 0 {name=l_rng1b sig_type=std_logic lab=rng1b}
N 6240 420 6060 420 {lab=rng1b}
N 100 0 820 0 {lab=vdd}
N 820 0 1080 0 {lab=vdd}
N 1080 0 1880 0 {lab=vdd}
N 1880 0 2160 0 {lab=vdd}
N 2160 0 2760 0 {lab=vdd}
N 2760 0 3060 0 {lab=vdd}
N 3060 0 3820 0 {lab=vdd}
N 3820 0 4500 0 {lab=vdd}
N 4500 0 4720 0 {lab=vdd}
N 4720 0 4980 0 {lab=vdd}
N 4980 0 5340 0 {lab=vdd}
N 5340 0 5600 0 {lab=vdd}
N 5600 0 6240 0 {lab=vdd}
N 100 940 540 940 {lab=vss}
N 540 940 820 940 {lab=vss}
N 820 940 1080 940 {lab=vss}
N 1080 940 1460 940 {lab=vss}
N 1460 940 2160 940 {lab=vss}
N 2160 940 2480 940 {lab=vss}
N 2480 940 3060 940 {lab=vss}
N 3060 940 3360 940 {lab=vss}
N 3360 940 3820 940 {lab=vss}
N 3820 940 4980 940 {lab=vss}
N 4980 940 6240 940 {lab=vss}
N 780 40 1040 40 {lab=p0}
N 1040 40 1840 40 {lab=p0}
N 1840 40 2120 40 {lab=p0}
N 2120 40 2720 40 {lab=p0}
N 2720 40 3020 40 {lab=p0}
N 3020 40 4100 40 {lab=p0}
N 4100 40 4940 40 {lab=p0}
N 4940 40 5960 40 {lab=p0}
