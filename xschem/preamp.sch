v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp  cascode charge preamplifier with follower in the loop} 0 -160 0 0 0.5 0.5 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=in}
C {iopin.sym} 0 40 0 0 {name=p2 lab=pre}
C {iopin.sym} 0 80 0 0 {name=p3 lab=ib}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Min
L=0.25
W=480
nf=24
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l_Min_D sig_type=std_logic lab=n1}
C {lab_pin.sym} 380 0 0 1 {name=l_Min_G sig_type=std_logic lab=in}
C {lab_pin.sym} 420 30 0 0 {name=l_Min_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l_Min_B sig_type=std_logic lab=vss}
T {input, 24 fingers of 20/0.25 at ~260 uA: gm ~5.7 mS (gm/Id ~22) against ~0.55 pF of Cgg; L = 0.25 gave less ENC than 0.3 to 0.45, 1/f noise included} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 0 0 0 {name=Mcn
L=0.15
W=100
nf=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 940 -30 0 0 {name=l_Mcn_D sig_type=std_logic lab=pc}
C {lab_pin.sym} 900 0 0 1 {name=l_Mcn_G sig_type=std_logic lab=g2}
C {lab_pin.sym} 940 30 0 0 {name=l_Mcn_S sig_type=std_logic lab=n1}
C {lab_pin.sym} 940 0 0 0 {name=l_Mcn_B sig_type=std_logic lab=vss}
T {NMOS cascode, lvt: its lower V_GS keeps g2, and so Mbnl, >= 0.1 V clear at ss_cold; W = 100 keeps C at pc small with >= 80 mV of margin at ff_hot} 980 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 0 0 0 {name=Mbn
L=0.5
W=60
nf=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1460 -30 0 0 {name=l_Mbn_D sig_type=std_logic lab=g2}
C {lab_pin.sym} 1420 0 0 1 {name=l_Mbn_G sig_type=std_logic lab=n1}
C {lab_pin.sym} 1460 30 0 0 {name=l_Mbn_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=l_Mbn_B sig_type=std_logic lab=vss}
T {NMOS booster: wide lvt in weak inversion holds n1 near 0.4 V, so Mcn keeps >= 0.17 V of V_DS at ff_hot with no leakage} 1500 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 220 0 0 {name=Mbnl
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
C {lab_pin.sym} 420 250 0 0 {name=l_Mbnl_D sig_type=std_logic lab=g2}
C {lab_pin.sym} 380 220 0 1 {name=l_Mbnl_G sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 190 0 0 {name=l_Mbnl_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 220 0 0 {name=l_Mbnl_B sig_type=std_logic lab=vdd}
T {booster load, 1/5 of Mref: ~5.5 uA} 460 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 220 0 0 {name=Mld
L=2
W=200
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 940 250 0 0 {name=l_Mld_D sig_type=std_logic lab=n3}
C {lab_pin.sym} 900 220 0 1 {name=l_Mld_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 940 190 0 0 {name=l_Mld_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 220 0 0 {name=l_Mld_B sig_type=std_logic lab=vdd}
T {load source, 20 fingers of 10/2 against Mref's 2: 10 x 26 uA; Vov ~0.3 V holds its gm (noise) near 1.6 mS; L = 2 keeps gds at 50 to 105 uS over the corners, since the booster's noise reaches pc as (gds + gm_bp)/gm_bp: <= 2.4 with gm_bp at 54 to 76 uS} 980 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 220 0 0 {name=Mcp
L=0.35
W=112.5
nf=9
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1460 250 0 0 {name=l_Mcp_D sig_type=std_logic lab=pc}
C {lab_pin.sym} 1420 220 0 1 {name=l_Mcp_G sig_type=std_logic lab=g4}
C {lab_pin.sym} 1460 190 0 0 {name=l_Mcp_S sig_type=std_logic lab=n3}
C {lab_pin.sym} 1460 220 0 0 {name=l_Mcp_B sig_type=std_logic lab=vdd}
T {PMOS cascode, held by the booster; nine 12.5/0.35 fingers (W = 112.5, was 90) for a small V_DSAT: 146 mV instead of 166 at fs, -30 C, 1.62 V, passives low, where pc rises ~0.2 V at the top of an 8 fC hit; with n3 raised by Mbpl it keeps +14 mV of margin there (-52 mV and INL 1.97 % at W = 90), >= 0.32 V at rest at the five corners; W = 135 slowed pc and the booster: tpeak 32.15 ns at ff_hot_lv_high} 1500 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 440 0 0 {name=Mbp
L=0.5
W=20
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 470 0 0 {name=l_Mbp_D sig_type=std_logic lab=nbp}
C {lab_pin.sym} 380 440 0 1 {name=l_Mbp_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 410 0 0 {name=l_Mbp_S sig_type=std_logic lab=n3}
C {lab_pin.sym} 420 440 0 0 {name=l_Mbp_B sig_type=std_logic lab=n3}
T {common-gate booster on Mld's own gate, body on its source (own n-well): at Mbpl's ~4 uA its V_SG sits within 20 mV of V_T, so V_SD of Mld = V_SG(Mld) - V_SG(Mbp) tracks Mld's Vov: >= 66 mV of margin at every corner (ss_cold the least), with no resistor} 460 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 440 0 0 {name=Mbpd
L=2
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
C {lab_pin.sym} 940 410 0 0 {name=l_Mbpd_D sig_type=std_logic lab=nbp}
C {lab_pin.sym} 900 440 0 1 {name=l_Mbpd_G sig_type=std_logic lab=nbp}
C {lab_pin.sym} 940 470 0 0 {name=l_Mbpd_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 440 0 0 {name=l_Mbpd_B sig_type=std_logic lab=vss}
T {booster mirror, inverts the loop; long and narrow (gm/Id ~5.5 at Mbpl's ~4 uA) because its noise current reaches pc, yet its pole stays above the booster's 54 to 65 MHz crossover (>= 69 deg)} 980 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 440 0 0 {name=Mbpm
L=2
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
C {lab_pin.sym} 1460 410 0 0 {name=l_Mbpm_D sig_type=std_logic lab=g4}
C {lab_pin.sym} 1420 440 0 1 {name=l_Mbpm_G sig_type=std_logic lab=nbp}
C {lab_pin.sym} 1460 470 0 0 {name=l_Mbpm_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 440 0 0 {name=l_Mbpm_B sig_type=std_logic lab=vss}
T {booster mirror output, as Mbpd} 1500 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 660 0 0 {name=Mbpl
L=2
W=2.8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 690 0 0 {name=l_Mbpl_D sig_type=std_logic lab=g4}
C {lab_pin.sym} 380 660 0 1 {name=l_Mbpl_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 630 0 0 {name=l_Mbpl_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 660 0 0 {name=l_Mbpl_B sig_type=std_logic lab=vdd}
T {booster load, ~4 uA from the filtered gate; the booster draws this current from n3. W = 2.8 (was 1.4): twice the current lifts Mbp's V_SG, and n3 with it, by ~40 mV, headroom for Mcp at the top of an 8 fC hit, and doubles gm_bp, which keeps the booster as fast with Mcp's wider gate (doc/failures.md, 28)} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 660 0 0 {name=Mref
L=2
W=20
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 940 690 0 0 {name=l_Mref_D sig_type=std_logic lab=ib}
C {lab_pin.sym} 900 660 0 1 {name=l_Mref_G sig_type=std_logic lab=ib}
C {lab_pin.sym} 940 630 0 0 {name=l_Mref_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 660 0 0 {name=l_Mref_B sig_type=std_logic lab=vdd}
T {takes the 25 uA bias sink; two 10/2 fingers, the unit of Mld and Mpn} 980 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 660 0 0 {name=Mpn
L=2
W=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1460 690 0 0 {name=l_Mpn_D sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 660 0 1 {name=l_Mpn_G sig_type=std_logic lab=ib}
C {lab_pin.sym} 1460 630 0 0 {name=l_Mpn_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 660 0 0 {name=l_Mpn_B sig_type=std_logic lab=vdd}
T {one unit finger: ~13 uA into the NMOS reference} 1500 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 880 0 0 {name=Mnd
L=1
W=4
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 850 0 0 {name=l_Mnd_D sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 880 0 1 {name=l_Mnd_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 910 0 0 {name=l_Mnd_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 880 0 0 {name=l_Mnd_B sig_type=std_logic lab=vss}
T {NMOS reference, two 2/1 fingers} 460 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 920 880 0 0 {name=Mfol
L=0.6
W=60
nf=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 940 850 0 0 {name=l_Mfol_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 880 0 1 {name=l_Mfol_G sig_type=std_logic lab=pc}
C {lab_pin.sym} 940 910 0 0 {name=l_Mfol_S sig_type=std_logic lab=pre}
C {lab_pin.sym} 940 880 0 0 {name=l_Mfol_B sig_type=std_logic lab=vss}
T {native follower, L >= 0.6 um; gm ~1 mS at ~47 uA puts its pole far above the loop's crossover} 980 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 880 0 0 {name=Mfs
L=1
W=14
nf=7
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 850 0 0 {name=l_Mfs_D sig_type=std_logic lab=pre}
C {lab_pin.sym} 1420 880 0 1 {name=l_Mfs_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1460 910 0 0 {name=l_Mfs_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 880 0 0 {name=l_Mfs_B sig_type=std_logic lab=vss}
T {follower sink, seven 2/1 fingers against Mnd's two: ~47 uA} 1500 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1100 0 0 {name=Mcf
L=1
W=400
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 1130 0 0 {name=l_Mcf_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1100 0 1 {name=l_Mcf_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 1070 0 0 {name=l_Mcf_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1100 0 0 {name=l_Mcf_B sig_type=std_logic lab=vdd}
T {MOS capacitor of the load's gate filter; lvt, so inverted at every corner: ~2.6 pF, with Mld's ~2 pF gate; 20 fingers of 20/1 keep its channel resistance, whose noise .noise does not see, ~400 times under one 20/20 device} 460 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 1100 0 0 {name=Rf
L=540
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 920 1070 0 0 {name=l_Rf_P sig_type=std_logic lab=ib}
C {lab_pin.sym} 920 1130 0 0 {name=l_Rf_M sig_type=std_logic lab=vbp}
C {lab_pin.sym} 900 1100 0 1 {name=l_Rf_B sig_type=std_logic lab=vdd}
T {~490 kohm: with Mcf and Mld's gate a ~70 kHz pole on vbp, the gate of Mld, Mbp and Mbpl} 980 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1100 0 0 {name=Mstart
L=4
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
C {lab_pin.sym} 1460 1070 0 0 {name=l_Mstart_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1100 0 1 {name=l_Mstart_G sig_type=std_logic lab=pre}
C {lab_pin.sym} 1460 1130 0 0 {name=l_Mstart_S sig_type=std_logic lab=in}
C {lab_pin.sym} 1460 1100 0 0 {name=l_Mstart_B sig_type=std_logic lab=vss}
T {start-up assist: a few uA into in while pre is high and in is low; in operation V_GS = pre - in < 0.1 V with V_SB ~0.6 V, so it passes femtoamps} 1500 1080 0 0 0.2 0.2 {}
