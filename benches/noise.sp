* noise.sp  output noise spectrum and the signal of a 4 fC hit
* parameters set by the rows: cdet, ileak
.param qin=4f
.csparam qin={qin}
.include common.inc
.include ../spice/shaper.spice
.include ../spice/holvane.spice

* the hit doubles as the .noise input source
ihit in 0 dc 0 ac 1 pwl(0 0 500n 0 501n {2*qin/5n} 505n 0)

xdut in out iref rng0 rng1 vdd 0 holvane

.control
* the default sparse solver: KLU breaks .noise
noise v(out) ihit dec 25 1k 1g
setplot noise1
wrdata noise.dat onoise_spectrum

* each device's output noise over the same band, for the noise budget;
* the run's integrated plot is the current one
noise v(out) ihit dec 25 1k 1g 1000
print all > budget.txt

save v(out)
tran 0.1n 700n
meas tran base_n find v(out) at=499n
meas tran low_n min v(out) from=500n to=700n
let amplitude = base_n - low_n
echo "$&qin $&amplitude" > signal.dat
.endc
.end
