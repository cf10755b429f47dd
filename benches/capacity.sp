* capacity.sp  input current the feedback absorbs, and the baseline per nA
* parameters set by the rows: range (0 to 3)
.param ileak=0
.param qin=0
.param cdet=5p
.include common.inc
.include range.inc
.include ../spice/shaper.spice
.include ../spice/holvane.spice

* extra DC input current out of the strip node, beside the leakage diode
iload in 0 dc 0

xdut in out iref rng0 rng1 vdd 0 holvane

.control
save v(out) v(xdut.pre)
dc iload 0 300n 2n

* capacity: pre 150 mV off its idle level, 97 % of a tanh feedback's limit
meas dc pre_idle find v(xdut.pre) at=0
let pre_limit = pre_idle + 0.15
meas dc capacity_amps when v(xdut.pre)=$&pre_limit rise=1
let capacity_na = capacity_amps*1e9
echo "capacity_na = $&capacity_na"

* baseline of out against input current: the first 10 nA, and 10 to 40 nA
meas dc out_idle find v(out) at=0
meas dc out_10n find v(out) at=10n
meas dc out_40n find v(out) at=40n
let baseline_mv_na = (out_10n - out_idle)*1e3/10
echo "baseline_mv_na = $&baseline_mv_na"
let baseline40_mv_na = (out_40n - out_10n)*1e3/30
echo "baseline40_mv_na = $&baseline40_mv_na"
.endc
.end
