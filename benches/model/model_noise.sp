* model_noise.sp  the Verilog-A model's output noise and the signal of a
* 4 fC hit, for its ENC (tools/enc.tcl reads noise.dat and signal.dat)
* Run by tools/model.tcl beside header.spice, common.inc, params.inc and
* holvane.osdi; cdet and ileak set there. The detector's diode makes the
* leakage's shot noise, so the model's own ileak stays 0.
.csparam qin={qin}
.include header.spice
.include common.inc
.include params.inc
ihit in 0 dc 0 ac 1 pwl(0 0 500n 0 501n {2*qin/5n} 505n 0)
ndut in out holvane
.control
pre_osdi holvane.osdi
noise v(out) ihit dec 25 1k 1g
setplot noise1
wrdata noise.dat onoise_spectrum
save v(out)
tran 0.1n 700n
meas tran base_n find v(out) at=499n
meas tran low_n min v(out) from=500n to=700n
let amplitude = base_n - low_n
echo "$&qin $&amplitude" > signal.dat
.endc
.end
