* model_hit.sp  the Verilog-A model on the same hit as channel_hit.sp
* Run by tools/model.tcl beside common.inc and params.inc (the fitted .model
* card `holvane`, written there); qin, ileak, range set there.
.param cdet=5p
.include header.spice
.include common.inc
.include params.inc
ihit in 0 pwl(0 0 500n 0 501n {2*qin/5n} 505n 0)
ndut in out holvane
.control
pre_osdi holvane.osdi
save v(out)
tran 0.1n 700n
meas tran base_m find v(out) at=499n
meas tran low_m min v(out) from=500n to=700n
meas tran tlow_m min_at v(out) from=500n to=700n
let peak_mv = (base_m - low_m)*1000
let tpeak_ns = (tlow_m - 500n)*1e9
echo "peak_mv = $&peak_mv"
echo "tpeak_ns = $&tpeak_ns"
.endc
.end
