* tail.sp  feedback tail current that vbt sets in each range, and its ratio to range 0
* The bias cell alone, its current outputs held at the levels of the blocks they
* feed. A bench copy of one of the feedback cell's two tail devices
* (xschem/feedback.sch Mta, Mtb: nfet_01v8 L=3 W=1, 8 in parallel) sits on vbt
* with its drain at 0.25 V, the level of the pair's sources, so the ratio holds
* for the drawn cells too (whose devices a probe can't name).
* parameters: none but the corner

vsup vdd_s 0 {vdd}
.csparam vdd_cs={vdd}
rsup vdd_s vdd 1

* 10 uA bench reference with a real source impedance
iref vdd iref 10u
rref iref 0 10meg

* range straps, driven through 10 ohm over the 1 kohm pull-downs
rrng0 rng0 0 1k
rrng1 rng1 0 1k
vrng0_set rng0_set 0 0
vrng1_set rng1_set 0 0
rrng0_set rng0_set rng0 10
rrng1_set rng1_set rng1 10

* the blocks the bias feeds, at their idle levels: the preamplifier's PMOS
* reference about 0.7 V under vdd, the NMOS references of the shaper
* amplifier and the buffer about 0.7 V up
vpre ipre_l 0 {vdd-0.7}
rpre ipre_l ipre 1k
vsh ish_l 0 0.7
rsh ish_l ish 1k
vbuf ibuf_l 0 0.7
rbuf ibuf_l ibuf 1k

xbias iref rng0 rng1 ipre ish ibuf vbt vref_fb vref_sh vdd 0 bias

* one tail device of a feedback cell, as drawn in feedback.sch
vtail dtail 0 0.25
xmt dtail vbt 0 0 sky130_fd_pr__nfet_01v8 L=3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=8 m=8

.control
op
let tail = -i(vtail)
set tail0 = "$&tail"
alter vrng0_set dc = $&vdd_cs
op
let tail = -i(vtail)
set tail1 = "$&tail"
alter vrng0_set dc = 0
alter vrng1_set dc = $&vdd_cs
op
let tail = -i(vtail)
set tail2 = "$&tail"
alter vrng0_set dc = $&vdd_cs
op
let tail = -i(vtail)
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
