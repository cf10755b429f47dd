* startup.sp  charge gain of a hit 100 us after power-up
* parameters set by the rows: qin, ileak
.param cdet=5p
.csparam qin={qin}
.include ../spice/shaper.spice
.include ../spice/holvane.spice

* supply and reference ramp together from 0 V in 1 us
vsup vdd_s 0 pwl(0 0 1u {vdd})
rsup vdd_s vdd 1
iref vdd iref pwl(0 0 1u 10u)
rref iref 0 10meg
rrng0 rng0 0 1k
rrng1 rng1 0 1k

* detector and ADC load, as in common.inc
cdet in 0 {cdet}
vbias_det det_bias 0 -2
ddet det_bias in dleak temp=27
.model dleak d is={max(ileak,1e-18)} n=1 xti=0 eg=0.1 rs=0 cjo=0
cadc out 0 2p

ihit in 0 pwl(0 0 100u 0 100.001u {2*qin/5n} 100.005u 0)

xdut in out iref rng0 rng1 vdd 0 holvane

.control
save v(out)
tran 0.1n 100.2u 0 20n
meas tran base_s find v(out) at=99.999u
meas tran low_s min v(out) from=100u to=100.2u
let startup_gain = (base_s - low_s)/(qin*1e15)*1000
echo "gain_mv_fc = $&startup_gain"
.endc
.end
