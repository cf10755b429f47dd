* buf_block.sp  the buffer alone, for the model: gain and level about the
* shaper's reference (slope and bow), and output resistance, into the 2 pF ADC input.
* Run by tools/model.tcl beside header.spice, cells.spice and range.inc.
.include header.spice
.include cells.spice
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
iref vdd iref 10u
rref iref 0 10meg
rrng0 rng0 0 1k
rrng1 rng1 0 1k
.include range.inc
xbias iref rng0 rng1 ipre ish ibuf vbt vref_fb vref_sh vdd 0 bias
vpre ipre_l 0 {vdd-0.7}
rpre ipre_l ipre 1k
vsh ish_l 0 0.7
rsh ish_l ish 1k
* sh held at vref_sh plus vstep
vstep sh vref_sh dc 0
xbuf sh out ibuf vdd 0 buffer
cadc out 0 2p
iout 0 out dc 0 ac 1

.control
save v(out) v(sh)
op
echo "vout0 = $&v(out)"
* a 4 fC hit moves sh by ~0.3 V: slope and bow over +-0.3 V
dc vstep -300m 300m 300m
let abuf = (v(out)[2] - v(out)[0])/600m
let bbuf = (v(out)[2] + v(out)[0] - 2*v(out)[1])/(2*0.09)
echo "a_buf = $&abuf"
echo "b_buf = $&bbuf"
ac lin 1 1meg 1meg
let rb = 1/real(1/v(out))
echo "r_buf = $&rb"
.endc
.end
