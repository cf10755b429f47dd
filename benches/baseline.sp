* baseline.sp  output baseline against DC input current, where the holder holds
* parameters set by the rows: range (0 to 3)
* Three DC points only: a sweep of the extracted channel converges point by
* point through gmin stepping, so the fine sweep stays in capacity.sp.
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
save v(out)
dc iload 0 40n 10n
meas dc out_idle find v(out) at=0
meas dc out_10n find v(out) at=10n
meas dc out_40n find v(out) at=40n
* the first 10 nA, where the holder rests on its floor, and 10 to 40 nA
let floor_mv_na = (out_10n - out_idle)*1e3/10
echo "floor_mv_na = $&floor_mv_na"
let baseline_mv_na = (out_40n - out_10n)*1e3/30
echo "baseline_mv_na = $&baseline_mv_na"
.endc
.end
