* boostp.sp  loop gain of the PMOS cascode booster, Tian's probe at its output
.param ileak=0
.param qin=0
.param cdet=5p
.include common.inc
.include ../spice/shaper.spice
.include boost_channel.inc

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
