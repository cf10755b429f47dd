* capacity.sp  input current the feedback absorbs, and the baseline per nA
* parameters set by the rows: range (0 to 3)
.param ileak=0
.param qin=0
.param cdet=5p
.include common.inc
.include range.inc
.include ../spice/shaper.spice
.include ../spice/holvane.spice

* extra DC input current out of the strip node, beside the leakage diode
iload in 0 dc 0

xdut in out iref rng0 rng1 vdd 0 holvane

.control
save v(out) v(xdut.pre)
dc iload 0 400n 2n

* capacity: the input current at which pre's slope per nA has risen ten-fold
* (the feedback's conductance down to a tenth: 95 % of a tanh pair's limit)
* or halved (the preamplifier's output at its ceiling), whichever comes first.
* The degenerated pair reaches the ceiling first in the upper ranges. Found
* nowhere in the sweep, nothing is printed and the run fails.
let pre_slope = deriv(v(xdut.pre))
let slope_high = 10*pre_slope[1]
let slope_low = 0.5*pre_slope[1]
let points = length(pre_slope)
let k = 1
let capacity_na = -1
while k < points
    if pre_slope[k] > slope_high
        let capacity_na = 2*k
        break
    end
    if pre_slope[k] < slope_low
        let capacity_na = 2*k
        break
    end
    let k = k + 1
end
if capacity_na > 0
    echo "capacity_na = $&capacity_na"
end

* baseline of out against input current: the first 10 nA, and 10 to 40 nA
meas dc out_idle find v(out) at=0
meas dc out_10n find v(out) at=10n
meas dc out_40n find v(out) at=40n
let baseline_mv_na = (out_10n - out_idle)*1e3/10
echo "baseline_mv_na = $&baseline_mv_na"
let baseline40_mv_na = (out_40n - out_10n)*1e3/30
echo "baseline40_mv_na = $&baseline40_mv_na"
.endc
.end
