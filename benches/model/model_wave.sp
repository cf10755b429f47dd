* model_wave.sp  the Verilog-A model on the hits of hits.inc, for the records
* Run by tools/records.tcl in a model bench's folder (header.spice,
* common.inc, params.inc, holvane.osdi) beside hits.inc, the hits as one PWL
* source `ihit`; tstop and tmax set there. Writes wave.dat: time, v(out).
.param cdet=5p
.csparam tstop={tstop}
.csparam tmax={tmax}
.include header.spice
.include common.inc
.include params.inc
.include hits.inc
ndut in out holvane
.control
pre_osdi holvane.osdi
save v(out)
tran 0.1n $&tstop 0 $&tmax
meas tran base_w find v(out) at=100n
echo "base_v = $&base_w"
wrdata wave.dat v(out)
.endc
.end
