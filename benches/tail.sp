* tail.sp  feedback tail current in each range, and its ratio to range 0
* parameters set by the rows: ileak
.param cdet=5p
.csparam vdd_cs={vdd}
.include common.inc
.include ../spice/shaper.spice
.include ../spice/holvane.spice

* range drivers; 10 ohm overrule the 1 kohm straps of common.inc
vrng0_set rng0_set 0 0
vrng1_set rng1_set 0 0
rrng0_set rng0_set rng0 10
rrng1_set rng1_set rng1 10

xdut in out iref rng0 rng1 vdd 0 holvane

.control
* tail of the main cell, one operating point a range
op
let tail = @m.xdut.xfb.xmt.msky130_fd_pr__nfet_01v8[id]
set tail0 = "$&tail"
alter vrng0_set dc = $&vdd_cs
op
let tail = @m.xdut.xfb.xmt.msky130_fd_pr__nfet_01v8[id]
set tail1 = "$&tail"
alter vrng0_set dc = 0
alter vrng1_set dc = $&vdd_cs
op
let tail = @m.xdut.xfb.xmt.msky130_fd_pr__nfet_01v8[id]
set tail2 = "$&tail"
alter vrng0_set dc = $&vdd_cs
op
let tail = @m.xdut.xfb.xmt.msky130_fd_pr__nfet_01v8[id]
set tail3 = "$&tail"

* the vectors of each operating point go with its plot, the variables stay
let tail_na = $tail0*1e9
let tail_ratio1 = $tail1/$tail0
let tail_ratio2 = $tail2/$tail0
let tail_ratio3 = $tail3/$tail0
echo "tail_na = $&tail_na"
echo "tail_ratio1 = $&tail_ratio1"
echo "tail_ratio2 = $&tail_ratio2"
echo "tail_ratio3 = $&tail_ratio3"
.endc
.end
