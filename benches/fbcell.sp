* fbcell.sp  feedback transconductor alone: g_f, saturation, linear range
* parameters set by the rows: range (0 to 3)
* The bias cell feeds one feedback cell; `out` is swept about vref_fb through
* a source in series, and `in` is held at the preamplifier's input level.
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
iref vdd iref 10u
rref iref 0 10meg
rrng0 rng0 0 1k
rrng1 rng1 0 1k
.include range.inc

xbias iref rng0 rng1 ipre ish ibuf vbt vref_fb vref_sh vdd 0 bias

* the blocks the bias feeds, at their idle levels
vpre ipre_l 0 {vdd-0.7}
rpre ipre_l ipre 1k
vsh ish_l 0 0.7
rsh ish_l ish 1k
vbuf ibuf_l 0 0.7
rbuf ibuf_l ibuf 1k

* `in` at the input device's gate level; both gates at vref_fb + vcm, `out`
* vdiff above `vref`
vin in 0 0.55
vcm vref vref_fb dc 0
vdiff out vref dc 0
xdut in out vref vbt rng0 rng1 vdd 0 feedback

.control
save i(vin) v(out) v(vref) v(xdut.sa) v(xdut.sb)
op
let i0 = i(vin)
set i0 = "$&i0"

* slope factor n of the pair: a common-mode step of both gates moves the
* sources, held by their tails, by 1/n of it
dc vcm -1m 1m 1m
let vs_cm = (v(xdut.sa) + v(xdut.sb))/2
let slope_n = 2m/(vs_cm[2] - vs_cm[0])
set slope_n = "$&slope_n"

* g_f and the degeneration factor from a 1 mV step each way. The sources
* weigh n times the gate, so the pair's own gate-source drive is
* v_d - n dv_s and F = v_d/(v_d - n dv_s) = 1 + n g_m R/2, the g_f with the
* sources shorted over the g_f as built, at the same tail currents
dc vdiff -1m 1m 1m
let iout = i(vin)
let vs = v(xdut.sa) - v(xdut.sb)
let gf_us = (iout[2] - iout[0])/2m*1e6
let degeneration = 2m/(2m - $slope_n*(vs[2] - vs[0]))
echo "slope_n = $slope_n"
echo "gf_us = $&gf_us"
echo "degeneration = $&degeneration"
set gf = "$&gf_us"

* large signal: saturation current and linear range on each side
dc vdiff 0 1 2m
let iup = i(vin) - $i0
let ratio_up = iup/($gf*1e-6*v(out,vref) + 1e-18)
meas dc lin_up when ratio_up=0.9 cross=last
meas dc isat_up find iup at=1
set lin_up = "$&lin_up"
set isat_up = "$&isat_up"
dc vdiff 0 -1 -2m
let idn = i(vin) - $i0
let ratio_dn = idn/($gf*1e-6*v(out,vref) - 1e-18)
meas dc lin_dn when ratio_dn=0.9 cross=last
meas dc isat_dn find idn at=-1
let linear_mv = 1e3*min($lin_up, -lin_dn)
let isat_na = 1e9*min($isat_up, -isat_dn)
echo "linear_mv = $&linear_mv"
echo "isat_na = $&isat_na"
.endc
.end
