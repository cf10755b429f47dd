* channel_wave.sp  the transistor channel on the hits of hits.inc, for the
* records' repeated points
* Run by tools/records.tcl in a model bench's folder (header.spice,
* cells.spice, common.inc, range.inc, shaper.spice, holvane.spice) beside
* hits.inc; tstop and tmax set there. Writes wave.dat: time, v(out).
.param cdet=5p
.csparam tstop={tstop}
.csparam tmax={tmax}
.include header.spice
.include cells.spice
.include common.inc
.include range.inc
.include shaper.spice
.include holvane.spice
.include hits.inc
xdut in out iref rng0 rng1 vdd 0 holvane
.control
save v(out)
tran 0.1n $&tstop 0 $&tmax
meas tran base_w find v(out) at=100n
echo "base_v = $&base_w"
wrdata wave.dat v(out)
.endc
.end
