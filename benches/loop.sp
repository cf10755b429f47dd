* loop.sp  preamplifier loop gain by Tian's probe at the input
* parameters set by the rows: cdet
.param ileak=0
.param qin=0
.include common.inc
.include ../spice/shaper.spice

* the channel as in holvane.spice, loop opened at the preamplifier's gate
xbias iref rng0 rng1 ipre ish ibuf vbt vref_fb vref_sh vdd 0 bias
xpre  ing pre ipre vdd 0 preamp
xfb   in pre vref_fb vbt rng0 rng1 vdd 0 feedback
xsh   pre sh vref_fb vref_sh vbt rng0 rng1 ish vdd 0 shaper
xbuf  sh out ibuf vdd 0 buffer
cwire_in  in  0 50f
cwire_pre pre 0 20f
cwire_sh  sh  0 15f
cwire_vbt vbt     0 30f
cwire_fb  vref_fb 0 30f

* probe: series voltage from the return side, shunt current into the gate
vprobe in ing dc 0 ac 1
iprobe 0 ing dc 0 ac 0

.control
save v(in) v(ing) v(pre) i(vprobe)
ac dec 40 10 3g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 3g

* general feedback theorem: voltage and current return ratios
let t_voltage = -ac1.v(in)/ac1.v(ing)
let i_return = -ac2.i(vprobe)
let i_forward = 1 - i_return
let t_current = i_return/i_forward
let loop_gain = (t_voltage*t_current - 1)/(t_voltage + t_current + 2)
wrdata loop.dat loop_gain

* the preamplifier's own gain, in to pre, loaded as in the loop
let open_gain = -ac1.v(pre)/ac1.v(ing)
wrdata openloop.dat open_gain
.endc
.end
