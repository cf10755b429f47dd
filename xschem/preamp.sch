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
L=0.36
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
T {input, 250 uA, moderate inversion, gm ~5 mS; WL sets 1/f and ~1 pF of Cgs against 5 pF} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=Mcn
L=0.15
W=120
nf=12
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 940 -30 0 0 {name=l_Mcn_D sig_type=std_logic lab=pc}
C {lab_pin.sym} 900 0 0 1 {name=l_Mcn_G sig_type=std_logic lab=g2}
C {lab_pin.sym} 940 30 0 0 {name=l_Mcn_S sig_type=std_logic lab=n1}
C {lab_pin.sym} 940 0 0 0 {name=l_Mcn_B sig_type=std_logic lab=vss}
T {NMOS cascode; short L keeps the n1 pole far above the loop's crossover} 980 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 0 0 0 {name=Mbn
L=0.5
W=40
nf=4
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
T {booster: wide lvt holds n1 near 0.4 V, so Mcn keeps 0.2 V at ff_hot} 1500 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 220 0 0 {name=Mbnl
L=1
W=1.5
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
T {booster load, ~4 uA} 460 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 220 0 0 {name=Mld
L=1
W=90
nf=9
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
T {load source, 10x Mref, 250 uA; Vov ~0.3 V holds its gm (noise) near 1.6 mS, under a third of the input's, in ~0.35 V of V_SD} 980 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 220 0 0 {name=Mcp
L=0.35
W=90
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
T {PMOS cascode, held by the booster below; wide for a small V_SD at ss_cold} 1500 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 440 0 0 {name=Mbp
L=0.5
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
C {lab_pin.sym} 420 470 0 0 {name=l_Mbp_D sig_type=std_logic lab=nbp}
C {lab_pin.sym} 380 440 0 1 {name=l_Mbp_G sig_type=std_logic lab=vgb}
C {lab_pin.sym} 420 410 0 0 {name=l_Mbp_S sig_type=std_logic lab=n3}
C {lab_pin.sym} 420 440 0 0 {name=l_Mbp_B sig_type=std_logic lab=vdd}
T {common-gate booster: conducts ~1.7 uA when n3 sits at the replica's level; no V_T of headroom spent} 460 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 440 0 0 {name=Mbpd
L=1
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
C {lab_pin.sym} 940 410 0 0 {name=l_Mbpd_D sig_type=std_logic lab=nbp}
C {lab_pin.sym} 900 440 0 1 {name=l_Mbpd_G sig_type=std_logic lab=nbp}
C {lab_pin.sym} 940 470 0 0 {name=l_Mbpd_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 440 0 0 {name=l_Mbpd_B sig_type=std_logic lab=vss}
T {booster mirror, inverts the loop; short L keeps its pole above the booster's crossover} 980 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 440 0 0 {name=Mbpm
L=1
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
C {lab_pin.sym} 1460 410 0 0 {name=l_Mbpm_D sig_type=std_logic lab=g4}
C {lab_pin.sym} 1420 440 0 1 {name=l_Mbpm_G sig_type=std_logic lab=nbp}
C {lab_pin.sym} 1460 470 0 0 {name=l_Mbpm_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 440 0 0 {name=l_Mbpm_B sig_type=std_logic lab=vss}
T {booster mirror output} 1500 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 660 0 0 {name=Mbpl
L=2.5
W=1.5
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
T {booster load, 1.7 uA from the filtered gate; the booster's current is drawn from n3, so it is kept small} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 660 0 0 {name=Mrep
L=0.5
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
C {lab_pin.sym} 940 690 0 0 {name=l_Mrep_D sig_type=std_logic lab=vgr}
C {lab_pin.sym} 900 660 0 1 {name=l_Mrep_G sig_type=std_logic lab=vgr}
C {lab_pin.sym} 940 630 0 0 {name=l_Mrep_S sig_type=std_logic lab=rep}
C {lab_pin.sym} 940 660 0 0 {name=l_Mrep_B sig_type=std_logic lab=vdd}
T {replica of Mbp, ~2.5 uA} 980 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 660 0 0 {name=Rrep
W=0.35
L=129
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1440 630 0 0 {name=l_Rrep_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 690 0 0 {name=l_Rrep_M sig_type=std_logic lab=rep}
C {lab_pin.sym} 1420 660 0 1 {name=l_Rrep_B sig_type=std_logic lab=vdd}
T {120 kohm: at ~2.5 uA, n3 sits ~0.35 V below vdd} 1500 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 880 0 0 {name=Mrs
L=2.5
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
C {lab_pin.sym} 420 850 0 0 {name=l_Mrs_D sig_type=std_logic lab=vgr}
C {lab_pin.sym} 380 880 0 1 {name=l_Mrs_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 910 0 0 {name=l_Mrs_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 880 0 0 {name=l_Mrs_B sig_type=std_logic lab=vss}
T {replica sink, ~2.5 uA} 460 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 880 0 0 {name=Rg
W=0.35
L=215
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 920 850 0 0 {name=l_Rg_P sig_type=std_logic lab=vgr}
C {lab_pin.sym} 920 910 0 0 {name=l_Rg_M sig_type=std_logic lab=vgb}
C {lab_pin.sym} 900 880 0 1 {name=l_Rg_B sig_type=std_logic lab=vdd}
T {200 kohm filter on the booster gate} 980 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 880 0 0 {name=Mcg
L=10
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
C {lab_pin.sym} 1460 910 0 0 {name=l_Mcg_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 880 0 1 {name=l_Mcg_G sig_type=std_logic lab=vgb}
C {lab_pin.sym} 1460 850 0 0 {name=l_Mcg_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 880 0 0 {name=l_Mcg_B sig_type=std_logic lab=vdd}
T {0.8 pF to vdd: vgb follows vdd, not the replica's noise} 1500 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1100 0 0 {name=Mref
L=1
W=9
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 1130 0 0 {name=l_Mref_D sig_type=std_logic lab=ib}
C {lab_pin.sym} 380 1100 0 1 {name=l_Mref_G sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 1070 0 0 {name=l_Mref_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1100 0 0 {name=l_Mref_B sig_type=std_logic lab=vdd}
T {takes the 25 uA bias sink; Mld is ten of it} 460 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 1100 0 0 {name=Mpn
L=1
W=3.6
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 940 1130 0 0 {name=l_Mpn_D sig_type=std_logic lab=vbn}
C {lab_pin.sym} 900 1100 0 1 {name=l_Mpn_G sig_type=std_logic lab=ib}
C {lab_pin.sym} 940 1070 0 0 {name=l_Mpn_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1100 0 0 {name=l_Mpn_B sig_type=std_logic lab=vdd}
T {10 uA into the NMOS reference} 980 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1100 0 0 {name=Mnd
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
C {lab_pin.sym} 1460 1070 0 0 {name=l_Mnd_D sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 1100 0 1 {name=l_Mnd_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1460 1130 0 0 {name=l_Mnd_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 1100 0 0 {name=l_Mnd_B sig_type=std_logic lab=vss}
T {NMOS reference} 1500 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 1320 0 0 {name=Mfol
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
C {lab_pin.sym} 420 1290 0 0 {name=l_Mfol_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1320 0 1 {name=l_Mfol_G sig_type=std_logic lab=pc}
C {lab_pin.sym} 420 1350 0 0 {name=l_Mfol_S sig_type=std_logic lab=pre}
C {lab_pin.sym} 420 1320 0 0 {name=l_Mfol_B sig_type=std_logic lab=vss}
T {native follower, L >= 0.6 um; gm ~1 mS at ~45 uA puts its pole 4x above the loop's crossover} 460 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1320 0 0 {name=Mfs
L=1
W=7
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 940 1290 0 0 {name=l_Mfs_D sig_type=std_logic lab=pre}
C {lab_pin.sym} 900 1320 0 1 {name=l_Mfs_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 940 1350 0 0 {name=l_Mfs_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1320 0 0 {name=l_Mfs_B sig_type=std_logic lab=vss}
T {follower sink, ~45 uA} 980 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1320 0 0 {name=Mcf
L=20
W=30
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1 m=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 1350 0 0 {name=l_Mcf_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1320 0 1 {name=l_Mcf_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1460 1290 0 0 {name=l_Mcf_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 1320 0 0 {name=l_Mcf_B sig_type=std_logic lab=vdd}
T {5 pF gate capacitor of the load filter} 1500 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1540 0 0 {name=Rf
W=0.35
L=540
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 1510 0 0 {name=l_Rf_P sig_type=std_logic lab=ib}
C {lab_pin.sym} 400 1570 0 0 {name=l_Rf_M sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 1540 0 1 {name=l_Rf_B sig_type=std_logic lab=vdd}
T {500 kohm: with Mcf a 64 kHz pole on the load's gate; its own noise is then ~1 pA/rtHz in the band} 460 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1540 0 0 {name=Mstart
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
C {lab_pin.sym} 940 1510 0 0 {name=l_Mstart_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1540 0 1 {name=l_Mstart_G sig_type=std_logic lab=pre}
C {lab_pin.sym} 940 1570 0 0 {name=l_Mstart_S sig_type=std_logic lab=in}
C {lab_pin.sym} 940 1540 0 0 {name=l_Mstart_B sig_type=std_logic lab=vss}
T {start-up assist: a few uA into in while pre is high and in is low; in operation V_GS = pre - in < 0.1 V with V_SB ~0.6 V, so it passes femtoamps} 980 1520 0 0 0.2 0.2 {}
C {capa.sym} 400 1820 0 0 {name=Cw_in m=1 value=50f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 400 1790 0 0 {name=l_Cw_in_p sig_type=std_logic lab=in}
C {lab_pin.sym} 400 1850 0 0 {name=l_Cw_in_m sig_type=std_logic lab=vss}
T {estimated wire load, input to pad} 430 1800 0 0 0.2 0.2 {}
C {capa.sym} 700 1820 0 0 {name=Cw_pc m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 700 1790 0 0 {name=l_Cw_pc_p sig_type=std_logic lab=pc}
C {lab_pin.sym} 700 1850 0 0 {name=l_Cw_pc_m sig_type=std_logic lab=vss}
T {estimated wire load} 730 1800 0 0 0.2 0.2 {}
