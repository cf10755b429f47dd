* resetloop.sp  reset loop gain: the feedback pair's gate opened, C_f closed
* parameters set by the rows: cdet, range (0 to 3)
* The loop through g_f and the preamplifier, with the preamplifier's own
* loop through C_f closed: its crossover is g_f/(2 pi C_f), which grows with
* the range. The main cell is the drawn one, its pair's gate cut from `out`
* by make (build/netlist/feedback_probe.spice).
.param ileak=10n
.param qin=0
.include common.inc
.include range.inc
.include ../spice/shaper.spice
.include ../build/netlist/feedback_probe.spice

* the channel as in holvane.spice
xbias iref rng0 rng1 ipre ish ibuf vbt vref_fb vref_sh vdd 0 bias
xpre  in pre ipre vdd 0 preamp
xfb   in pre vref_fb vbt rng0 rng1 vdd 0 pair_gate feedback_probe
xsh   pre sh vref_fb vref_sh vbt rng0 rng1 ish vdd 0 shaper
xbuf  sh out ibuf vdd 0 buffer
cwire_in  in  0 50f
cwire_pre pre 0 20f
cwire_sh  sh  0 15f
cwire_vbt vbt     0 30f
cwire_fb  vref_fb 0 30f

* probe: series voltage from pre (return), shunt current into the pair's gate
vprobe pre pair_gate dc 0 ac 1
iprobe 0 pair_gate dc 0 ac 0

.control
save v(pre) v(pair_gate) i(vprobe)
ac dec 40 10 3g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 3g
let t_voltage = -ac1.v(pre)/ac1.v(pair_gate)
let i_return = -ac2.i(vprobe)
let i_forward = 1 - i_return
let t_current = i_return/i_forward
let loop_gain = (t_voltage*t_current - 1)/(t_voltage + t_current + 2)
wrdata loop.dat loop_gain
.endc
.end
