v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer  native source follower into the ADC input} 0 -160 0 0 0.5 0.5 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=in}
C {iopin.sym} 0 40 0 0 {name=p2 lab=out}
C {iopin.sym} 0 80 0 0 {name=p3 lab=ib}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mref
L=1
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
C {lab_pin.sym} 420 -30 0 0 {name=l_Mref_D sig_type=std_logic lab=ib}
C {lab_pin.sym} 380 0 0 1 {name=l_Mref_G sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 30 0 0 {name=l_Mref_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l_Mref_B sig_type=std_logic lab=vss}
T {takes the 10 uA bias} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 920 0 0 0 {name=Mfol
L=0.6
W=40
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 940 -30 0 0 {name=l_Mfol_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 0 0 1 {name=l_Mfol_G sig_type=std_logic lab=in}
C {lab_pin.sym} 940 30 0 0 {name=l_Mfol_S sig_type=std_logic lab=out}
C {lab_pin.sym} 940 0 0 0 {name=l_Mfol_B sig_type=std_logic lab=vss}
T {native follower, L >= 0.6 um; VGS ~0.24 V at tt} 980 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=Ms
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
C {lab_pin.sym} 1460 -30 0 0 {name=l_Ms_D sig_type=std_logic lab=out}
C {lab_pin.sym} 1420 0 0 1 {name=l_Ms_G sig_type=std_logic lab=ib}
C {lab_pin.sym} 1460 30 0 0 {name=l_Ms_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=l_Ms_B sig_type=std_logic lab=vss}
T {sink, 11x ib: ~130 uA, 65 mV/ns into 2 pF} 1500 -20 0 0 0.2 0.2 {}
C {capa.sym} 400 280 0 0 {name=Cw_out m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 400 250 0 0 {name=l_Cw_out_p sig_type=std_logic lab=out}
C {lab_pin.sym} 400 310 0 0 {name=l_Cw_out_m sig_type=std_logic lab=vss}
T {estimated wire load, to the ADC} 430 260 0 0 0.2 0.2 {}
