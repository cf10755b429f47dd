* pre_rise.sp  rise of the preamplifier output after a 4 fC hit
* parameters: qin, ileak (cdet 5 pF unless set)
.param cdet=5p
.param qin=4f
.param ileak=0
.include common.inc
.include ../spice/shaper.spice
.include ../spice/holvane.spice

* hit: 1 ns rise, 4 ns fall, area qin, out of the strip node
ihit in 0 pwl(0 0 500n 0 501n {2*qin/5n} 505n 0)

xdut in out iref rng0 rng1 vdd 0 holvane

.control
save v(xdut.pre)
tran 0.02n 600n 0 0.05n
* 10 to 90 % of the step of pre, and the time of its top, from the hit's start
meas tran pre_base_r find v(xdut.pre) at=499n
meas tran pre_top_r max v(xdut.pre) from=500n to=600n
meas tran pre_ttop_r max_at v(xdut.pre) from=500n to=600n
let pre_step_mv = (pre_top_r - pre_base_r)*1000
let v10 = pre_base_r + 0.1*(pre_top_r - pre_base_r)
let v90 = pre_base_r + 0.9*(pre_top_r - pre_base_r)
meas tran t10_r when v(xdut.pre)=$&v10 rise=1 from=500n
meas tran t90_r when v(xdut.pre)=$&v90 rise=1 from=500n
let pre_rise_ns = (t90_r - t10_r)*1e9
let pre_t90_ns = (t90_r - 500n)*1e9
echo "pre_step_mv = $&pre_step_mv"
echo "pre_rise_ns = $&pre_rise_ns"
echo "pre_t90_ns = $&pre_t90_ns"
.endc
.end
