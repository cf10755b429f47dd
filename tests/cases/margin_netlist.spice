* schematic-like amp and a flat extracted fb with two output fingers
.subckt amp inm out ib vdd vss
XMt tail ib vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
XMref ib ib vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
.ends
.subckt fb in out vdd vss
X0 vdd da in vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0.58
+ ps=4.29 w=4 l=2
X1 in da vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=2
X2 da da vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=2
X3 out in sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
.ends
