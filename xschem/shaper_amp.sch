v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shaper_amp  two-stage Miller amplifier of the shaper} 0 -160 0 0 0.5 0.5 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=inm}
C {iopin.sym} 0 40 0 0 {name=p2 lab=out}
C {iopin.sym} 0 80 0 0 {name=p3 lab=vref}
C {iopin.sym} 0 120 0 0 {name=p4 lab=ib}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mref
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
C {lab_pin.sym} 420 -30 0 0 {name=l_Mref_D sig_type=std_logic lab=ib}
C {lab_pin.sym} 380 0 0 1 {name=l_Mref_G sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 30 0 0 {name=l_Mref_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l_Mref_B sig_type=std_logic lab=vss}
T {takes the 10 uA bias; W 4 with the tail and sink doubled alike, so V_DSAT of the tail is lower at ss, 70 C} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=Mt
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
C {lab_pin.sym} 940 -30 0 0 {name=l_Mt_D sig_type=std_logic lab=tail}
C {lab_pin.sym} 900 0 0 1 {name=l_Mt_G sig_type=std_logic lab=ib}
C {lab_pin.sym} 940 30 0 0 {name=l_Mt_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 0 0 0 {name=l_Mt_B sig_type=std_logic lab=vss}
T {tail, 2x ib, ~20 uA; 8 squares keep 50 mV of V_DS margin with vref_sh at ~1 V} 980 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 0 0 0 {name=M1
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
C {lab_pin.sym} 1460 -30 0 0 {name=l_M1_D sig_type=std_logic lab=a}
C {lab_pin.sym} 1420 0 0 1 {name=l_M1_G sig_type=std_logic lab=inm}
C {lab_pin.sym} 1460 30 0 0 {name=l_M1_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 1460 0 0 0 {name=l_M1_B sig_type=std_logic lab=vss}
T {input pair, weak inversion, gm ~0.23 mS; lvt, so that the tail keeps 50 mV with vref_sh at 0.94 V (ss, -30 C, 1.62 V, passives low)} 1500 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 220 0 0 {name=M2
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
C {lab_pin.sym} 420 190 0 0 {name=l_M2_D sig_type=std_logic lab=b}
C {lab_pin.sym} 380 220 0 1 {name=l_M2_G sig_type=std_logic lab=vref}
C {lab_pin.sym} 420 250 0 0 {name=l_M2_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 220 0 0 {name=l_M2_B sig_type=std_logic lab=vss}
T {input pair, at vref_sh} 460 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 220 0 0 {name=M3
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
C {lab_pin.sym} 940 250 0 0 {name=l_M3_D sig_type=std_logic lab=a}
C {lab_pin.sym} 900 220 0 1 {name=l_M3_G sig_type=std_logic lab=a}
C {lab_pin.sym} 940 190 0 0 {name=l_M3_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 220 0 0 {name=l_M3_B sig_type=std_logic lab=vdd}
T {mirror load, 24 squares: its V_SG equals the output device's, so M4 stays saturated} 980 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 220 0 0 {name=M4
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
C {lab_pin.sym} 1460 250 0 0 {name=l_M4_D sig_type=std_logic lab=b}
C {lab_pin.sym} 1420 220 0 1 {name=l_M4_G sig_type=std_logic lab=a}
C {lab_pin.sym} 1460 190 0 0 {name=l_M4_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 220 0 0 {name=l_M4_B sig_type=std_logic lab=vdd}
T {mirror load; lvt keeps the pair drains ~1 V at ss_cold} 1500 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 440 0 0 {name=M6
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
C {lab_pin.sym} 420 470 0 0 {name=l_M6_D sig_type=std_logic lab=out}
C {lab_pin.sym} 380 440 0 1 {name=l_M6_G sig_type=std_logic lab=b}
C {lab_pin.sym} 420 410 0 0 {name=l_M6_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 440 0 0 {name=l_M6_B sig_type=std_logic lab=vdd}
T {output stage, 108 squares at ~6x the current of M4: close to M3's V_SG, so the pair sees no systematic offset} 460 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 440 0 0 {name=M7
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
C {lab_pin.sym} 940 410 0 0 {name=l_M7_D sig_type=std_logic lab=out}
C {lab_pin.sym} 900 440 0 1 {name=l_M7_G sig_type=std_logic lab=ib}
C {lab_pin.sym} 940 470 0 0 {name=l_M7_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 440 0 0 {name=l_M7_B sig_type=std_logic lab=vss}
T {class-A sink, ~63 uA: gm of M6 for 65 deg with the smaller Miller capacitor} 980 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 440 0 0 {name=Cc model=cap_mim_m3_1 W=5.6 L=5.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 410 0 0 {name=l_Cc_c0 sig_type=std_logic lab=b}
C {lab_pin.sym} 1440 470 0 0 {name=l_Cc_c1 sig_type=std_logic lab=z}
T {Miller capacitor ~70 fF: loop crossover 100 to 250 MHz, so the amplifier adds little to the peaking time} 1500 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 440 0 0 {name=Rz
W=0.35
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1920 410 0 0 {name=l_Rz_P sig_type=std_logic lab=z}
C {lab_pin.sym} 1920 470 0 0 {name=l_Rz_M sig_type=std_logic lab=out}
C {lab_pin.sym} 1900 440 0 1 {name=l_Rz_B sig_type=std_logic lab=vss}
T {nulling resistor ~5.7 kohm: its zero sits above the loop crossover (9 um put it below, review finding H4)} 1980 420 0 0 0.2 0.2 {}
C {capa.sym} 400 720 0 0 {name=Cw_out m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 400 690 0 0 {name=l_Cw_out_p sig_type=std_logic lab=out}
C {lab_pin.sym} 400 750 0 0 {name=l_Cw_out_m sig_type=std_logic lab=vss}
T {estimated wire load} 430 700 0 0 0.2 0.2 {}
