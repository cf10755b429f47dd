* boostp.sp  loop gain of the PMOS cascode booster, Tian's probe at its output
.param ileak=0
.param qin=0
.param cdet=5p
.include common.inc
.include ../spice/shaper.spice
.include ../build/netlist/preamp_probe.spice

* the channel as in holvane.spice, with the preamplifier's booster nets brought out
xbias iref rng0 rng1 ipre ish ibuf vbt vref_fb vref_sh vdd 0 bias
xpre  in pre ipre vdd 0 g2 g2_gate g4 g4_gate preamp_probe
xfb   in pre vref_fb vbt vdd 0 feedback
xsh   pre sh vref_fb vref_sh vbt ish vdd 0 shaper
xbuf  sh out ibuf vdd 0 buffer
cwire_pre pre 0 20f
cwire_sh  sh  0 15f

* the other booster closed
vclosed g2 g2_gate 0

* probe: booster output (return) to the cascode gate (forward)
vprobe g4 g4_gate dc 0 ac 1
iprobe 0 g4_gate dc 0 ac 0

.control
save v(g4) v(g4_gate) i(vprobe)
ac dec 40 10 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 10g
let t_voltage = -ac1.v(g4)/ac1.v(g4_gate)
let i_return = -ac2.i(vprobe)
let i_forward = 1 - i_return
let t_current = i_return/i_forward
let loop_gain = (t_voltage*t_current - 1)/(t_voltage + t_current + 2)
wrdata loop.dat loop_gain
.endc
.end
