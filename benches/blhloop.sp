* blhloop.sp  baseline holder loop gain by Tian's probe at its sense input
* parameters set by the rows: ileak (the holder rests on its floor without leakage)
.param qin=0
.param cdet=5p
.include common.inc
.include ../spice/shaper.spice

xbias iref rng0 rng1 ipre ish ibuf vbt vref_fb vref_sh vdd 0 bias
xpre  in pre ipre vdd 0 preamp
xfb   in pre vref_fb vbt rng0 rng1 vdd 0 feedback
cwire_in  in  0 50f
cwire_pre pre 0 20f
cwire_vbt vbt     0 30f
cwire_fb  vref_fb 0 30f

* the shaper as in shaper.spice, the holder's loop opened at its sense input
xcopy0 x pre vref_fb vbt rng0 rng1 vdd 0 feedback
xcopy1 x pre vref_fb vbt rng0 rng1 vdd 0 feedback
xcopy2 x pre vref_fb vbt rng0 rng1 vdd 0 feedback
xcopy3 x pre vref_fb vbt rng0 rng1 vdd 0 feedback
xcopy4 x pre vref_fb vbt rng0 rng1 vdd 0 feedback
xcopy5 x pre vref_fb vbt rng0 rng1 vdd 0 feedback
xcopy6 x pre vref_fb vbt rng0 rng1 vdd 0 feedback
xcopy7 x pre vref_fb vbt rng0 rng1 vdd 0 feedback
xcopy8 x pre vref_fb vbt rng0 rng1 vdd 0 feedback
xcopy9 x pre vref_fb vbt rng0 rng1 vdd 0 feedback
xr1 x vg 0 sky130_fd_pr__res_high_po W=0.35 L={r1_length}
xr2 sh vg 0 sky130_fd_pr__res_high_po W=0.35 L={r2_length}
xc2 sh vg sky130_fd_pr__cap_mim_m3_1 W={c2_side} L={c2_side} MF=1
cwire_vg vg 0 15f
cwire_x  x  0 40f
xamp vg sh vref_sh ish vdd 0 shaper_amp
xblh sense vg vref_sh ish vdd 0 blh

* probe between the shaper's output (return) and the holder's input (forward)
vprobe sh sense dc 0 ac 1
iprobe 0 sense dc 0 ac 0

* loads: wire, buffer, ADC input
cwire_sh sh 0 15f
xbuf sh out ibuf vdd 0 buffer

.control
save v(sh) v(sense) i(vprobe)
ac dec 20 0.01 100meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 0.01 100meg
let t_voltage = -ac1.v(sh)/ac1.v(sense)
let i_return = -ac2.i(vprobe)
let i_forward = 1 - i_return
let t_current = i_return/i_forward
let loop_gain = (t_voltage*t_current - 1)/(t_voltage + t_current + 2)
wrdata loop.dat loop_gain
.endc
.end
