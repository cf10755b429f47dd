v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shaper_amp  two-stage Miller amplifier of the shaper} 0 -160 0 0 0.5 0.5 {}
N 60 0 340 0 {lab=vdd}
N 340 0 580 0 {lab=vdd}
N 580 0 1260 0 {lab=vdd}
N 340 0 340 50 {lab=vdd}
N 580 0 580 50 {lab=vdd}
N 1260 0 1260 50 {lab=vdd}
N 60 520 200 520 {lab=vss}
N 200 520 460 520 {lab=vss}
N 460 520 1260 520 {lab=vss}
N 200 430 200 520 {lab=vss}
N 460 430 460 520 {lab=vss}
N 1260 490 1260 520 {lab=vss}
N 380 80 460 80 {lab=a}
N 460 80 540 80 {lab=a}
N 460 80 460 140 {lab=a}
N 460 140 340 140 {lab=a}
N 340 110 340 140 {lab=a}
N 340 140 340 175 {lab=a}
N 340 175 340 210 {lab=a}
N 580 110 580 160 {lab=b}
N 580 160 580 210 {lab=b}
N 580 160 700 160 {lab=b}
N 700 160 840 160 {lab=b}
N 840 160 840 180 {lab=b}
N 840 160 1180 160 {lab=b}
N 1180 160 1180 80 {lab=b}
N 1180 80 1220 80 {lab=b}
N 60 240 300 240 {lab=inm}
N 620 240 640 240 {lab=vref}
N 340 270 340 300 {lab=tail}
N 340 300 460 300 {lab=tail}
N 580 270 580 300 {lab=tail}
N 580 300 460 300 {lab=tail}
N 460 300 460 370 {lab=tail}
N 60 340 200 340 {lab=ib}
N 200 340 200 370 {lab=ib}
N 200 340 320 340 {lab=ib}
N 320 340 320 400 {lab=ib}
N 240 400 320 400 {lab=ib}
N 320 400 420 400 {lab=ib}
N 1160 460 1220 460 {lab=ib}
N 840 240 840 255 {lab=z}
N 840 255 840 270 {lab=z}
N 840 330 840 380 {lab=out}
N 840 380 1260 380 {lab=out}
N 1260 110 1260 380 {lab=out}
N 1260 380 1260 430 {lab=out}
N 1260 380 1360 380 {lab=out}
C {iopin.sym} 60 240 0 1 {name=p1 lab=inm}
C {iopin.sym} 1360 380 0 0 {name=p2 lab=out}
C {iopin.sym} 640 240 0 0 {name=p3 lab=vref}
C {iopin.sym} 60 340 0 1 {name=p4 lab=ib}
C {iopin.sym} 60 0 0 1 {name=p5 lab=vdd}
C {iopin.sym} 60 520 0 1 {name=p6 lab=vss}
C {lab_wire.sym} 340 175 0 0 {name=l_a sig_type=std_logic lab=a}
C {lab_wire.sym} 700 160 0 0 {name=l_b sig_type=std_logic lab=b}
C {lab_wire.sym} 460 300 0 0 {name=l_tail sig_type=std_logic lab=tail}
C {lab_wire.sym} 840 255 0 0 {name=l_z sig_type=std_logic lab=z}
C {sky130_fd_pr/nfet_01v8.sym} 220 400 0 1 {name=Mref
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
C {lab_pin.sym} 200 400 0 0 {name=l_Mref_B sig_type=std_logic lab=vss}
T {takes the 10 uA bias; W 4 with the tail and
sink doubled alike, so V_DSAT of the tail
is lower at ss, 70 C} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 400 0 0 {name=Mt
L=1
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 460 400 0 1 {name=l_Mt_B sig_type=std_logic lab=vss}
T {tail, 2x ib, ~20 uA; 8 squares keep 50 mV
of V_DS margin with vref_sh at ~1 V} 400 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 240 0 0 {name=M1
L=0.3
W=10
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 340 240 0 1 {name=l_M1_B sig_type=std_logic lab=vss}
T {input pair, weak inversion,
gm ~0.23 mS; lvt, so that the tail
keeps 50 mV with vref_sh at 0.94 V
(ss, -30 C, 1.62 V, passives low)} 60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 240 0 1 {name=M2
L=0.3
W=10
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 580 240 0 0 {name=l_M2_B sig_type=std_logic lab=vss}
T {input pair, at vref_sh} 630 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 80 0 1 {name=M3
L=0.5
W=12
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 340 80 0 0 {name=l_M3_B sig_type=std_logic lab=vdd}
T {mirror load, 24 squares: its V_SG equals the
output device's, so M4 stays saturated} 120 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 80 0 0 {name=M4
L=0.5
W=12
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 580 80 0 1 {name=l_M4_B sig_type=std_logic lab=vdd}
T {mirror load; lvt keeps the pair
drains ~1 V at ss_cold} 500 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 80 0 0 {name=M6
L=0.5
W=54
nf=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1260 80 0 1 {name=l_M6_B sig_type=std_logic lab=vdd}
T {output stage, 108 squares at ~6x the current of M4:
close to M3's V_SG, so the pair sees no systematic
offset} 1000 -62 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 460 0 0 {name=M7
L=1
W=22
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1160 460 0 0 {name=l_M7_G sig_type=std_logic lab=ib}
C {lab_pin.sym} 1260 460 0 1 {name=l_M7_B sig_type=std_logic lab=vss}
T {class-A sink, ~63 uA: gm of M6 for 65 deg
with the smaller Miller capacitor} 1000 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 210 0 0 {name=Cc model=cap_mim_m3_1 W=5.6 L=5.6 MF=1 spiceprefix=X}
T {Miller capacitor ~70 fF: loop
crossover 100 to 250 MHz, so the
amplifier adds little to the
peaking time} 950 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 300 0 0 {name=Rz
W=0.35
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 820 300 0 0 {name=l_Rz_B sig_type=std_logic lab=vss}
T {nulling resistor ~5.7 kohm: its
zero sits above the loop
crossover (9 um put it below,
review finding H4)} 950 270 0 0 0.2 0.2 {}
T {estimated wire load} 720 560 0 0 0.25 0.25 {}
C {capa.sym} 780 640 0 0 {name=Cw_out m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 780 610 0 0 {name=l_Cw_out_p sig_type=std_logic lab=out}
C {lab_pin.sym} 780 670 0 0 {name=l_Cw_out_m sig_type=std_logic lab=vss}
