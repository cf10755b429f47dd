* recovery.sp  distance from the baseline 250 ns after a hit
* parameters set by the rows: qin, ileak
.param cdet=5p
.include common.inc
.include ../spice/shaper.spice
.include ../spice/holvane.spice

ihit in 0 pwl(0 0 500n 0 501n {2*qin/5n} 505n 0)

xdut in out iref rng0 rng1 vdd 0 holvane

.control
save v(out)
tran 0.1n 1.5u
meas tran base_r find v(out) at=499n
meas tran low_r min v(out) from=500n to=700n
meas tran tail_high max v(out) from=750n to=1.5u
meas tran tail_low min v(out) from=750n to=1.5u
let height = base_r - low_r
let above = abs(tail_high - base_r)
let below = abs(tail_low - base_r)
let recovery_pct = 100*max(above, below)/height
echo "recovery_pct = $&recovery_pct"
.endc
.end
