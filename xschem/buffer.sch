v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer  native source follower into the ADC input} 120 -340 0 0 0.5 0.5 {}
N 120 -240 620 -240 {lab=vdd}
N 620 -240 620 -130 {lab=vdd}
N 120 -100 580 -100 {lab=in}
N 620 -70 620 -20 {lab=out}
N 620 -20 620 30 {lab=out}
N 620 -20 900 -20 {lab=out}
N 120 -10 400 -10 {lab=ib}
N 400 -10 400 30 {lab=ib}
N 400 -10 500 -10 {lab=ib}
N 500 -10 500 60 {lab=ib}
N 440 60 500 60 {lab=ib}
N 500 60 580 60 {lab=ib}
N 120 180 400 180 {lab=vss}
N 400 180 620 180 {lab=vss}
N 400 90 400 180 {lab=vss}
N 620 90 620 180 {lab=vss}
C {iopin.sym} 120 -100 0 1 {name=p1 lab=in}
C {iopin.sym} 900 -20 0 0 {name=p2 lab=out}
C {iopin.sym} 120 -10 0 1 {name=p3 lab=ib}
C {iopin.sym} 120 -240 0 1 {name=p4 lab=vdd}
C {iopin.sym} 120 180 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 60 0 1 {name=Mref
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
N 400 60 280 60 {lab=vss}
C {lab_pin.sym} 280 60 0 0 {name=l_Mref_B sig_type=std_logic lab=vss}
T {takes the 10 uA bias} 200 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 -100 0 0 {name=Mfol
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
N 620 -100 740 -100 {lab=vss}
C {lab_pin.sym} 740 -100 0 1 {name=l_Mfol_B sig_type=std_logic lab=vss}
T {native follower, L >= 0.6 um; VGS ~0.24 V at tt} 660 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=Ms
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
N 620 60 740 60 {lab=vss}
C {lab_pin.sym} 740 60 0 1 {name=l_Ms_B sig_type=std_logic lab=vss}
T {sink, 11x ib: ~130 uA, 65 mV/ns into 2 pF} 660 100 0 0 0.2 0.2 {}
T {estimated wire loads} 1000 -120 0 0 0.3 0.3 {}
C {capa.sym} 1040 0 0 0 {name=Cw_out m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1040 -30 0 0 {name=l_Cw_out_p sig_type=std_logic lab=out}
C {lab_pin.sym} 1040 30 0 0 {name=l_Cw_out_m sig_type=std_logic lab=vss}
T {estimated wire load, to the ADC} 1000 60 0 0 0.2 0.2 {}
