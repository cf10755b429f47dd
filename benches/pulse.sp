* pulse.sp  charge gain, peaking time and idle power
* parameters set by the rows: qin, ileak
.param cdet=5p
.csparam qin={qin}
.include common.inc
.include ../spice/shaper.spice
.include ../spice/holvane.spice

* hit: 1 ns rise, 4 ns fall, area qin, out of the strip node
ihit in 0 pwl(0 0 500n 0 501n {2*qin/5n} 505n 0)

xdut in out iref rng0 rng1 vdd 0 holvane

.control
save v(out) v(vdd_s) v(iref) i(vsup) i(vbias_det)
tran 0.1n 700n
meas tran base find v(out) at=499n
meas tran vlow min v(out) from=500n to=700n
meas tran tlow min_at v(out) from=500n to=700n
meas tran isup avg i(vsup) from=300n to=499n
meas tran vsupply avg v(vdd_s) from=300n to=499n
meas tran idet avg i(vbias_det) from=300n to=499n
meas tran vpin avg v(iref) from=300n to=499n
let gain_mv_fc = (base - vlow)/(qin*1e15)*1000
let tpeak_ns = (tlow - 500n)*1e9
let power_mw = -isup*vsupply*1000
let leak_na = idet*1e9
let iref_headroom_v = vsupply - vpin
echo "gain_mv_fc = $&gain_mv_fc"
echo "tpeak_ns = $&tpeak_ns"
echo "power_mw = $&power_mw"
echo "leak_na = $&leak_na"
echo "iref_headroom_v = $&iref_headroom_v"
.endc
.end
