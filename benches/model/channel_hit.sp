* channel_hit.sp  the transistor channel on one hit, for the model's check:
* the pulse bench's hit (1 ns rise, 4 ns fall, area qin) at 5 pF
* Run by tools/model.tcl beside header.spice, cells.spice, common.inc,
* range.inc, shaper.spice and holvane.spice; qin, ileak, range set there.
.param cdet=5p
.include header.spice
.include cells.spice
.include common.inc
.include range.inc
.include shaper.spice
.include holvane.spice
ihit in 0 pwl(0 0 500n 0 501n {2*qin/5n} 505n 0)
xdut in out iref rng0 rng1 vdd 0 holvane
.control
save v(out)
tran 0.1n 700n
meas tran base_t find v(out) at=499n
meas tran low_t min v(out) from=500n to=700n
meas tran tlow_t min_at v(out) from=500n to=700n
let peak_mv = (base_t - low_t)*1000
let tpeak_ns = (tlow_t - 500n)*1e9
echo "peak_mv = $&peak_mv"
echo "tpeak_ns = $&tpeak_ns"
.endc
.end
