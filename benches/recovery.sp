* recovery.sp  distance from the baseline 250 ns after a hit
* parameters set by the rows: qin, ileak
.param cdet=5p
.include common.inc
.include ../spice/shaper.spice
.include ../spice/holvane.spice

ihit in 0 pwl(0 0 500n 0 501n {2*qin/5n} 505n 0)

xdut in out iref rng0 rng1 vdd 0 holvane

.control
save v(out) v(xdut.pre)
tran 0.1n 1.5u

* output: largest distance from the baseline from t0 + 250 ns on
meas tran base_r find v(out) at=499n
meas tran low_r min v(out) from=500n to=700n
meas tran tail_high max v(out) from=750n to=1.5u
meas tran tail_low min v(out) from=750n to=1.5u
let height = base_r - low_r
let above = abs(tail_high - base_r)
let below = abs(tail_low - base_r)
let recovery_pct = 100*max(above, below)/height
echo "recovery_pct = $&recovery_pct"

* preamplifier: undershoot of pre under its baseline, share of its step
meas tran pre_base find v(xdut.pre) at=499n
meas tran pre_top max v(xdut.pre) from=500n to=600n
meas tran pre_bottom min v(xdut.pre) from=500n to=1.5u
let pre_step = pre_top - pre_base
let pre_under = max(pre_base - pre_bottom, 0)
let pre_undershoot_pct = 100*pre_under/pre_step
echo "pre_undershoot_pct = $&pre_undershoot_pct"
.endc
.end
