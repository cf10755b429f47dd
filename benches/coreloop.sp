* coreloop.sp  preamplifier loop gain on the drawn core alone, Tian's probe at the input
* parameters set by the rows: cdet
*
* The drawn preamp and feedback (extracted, under signoff), biased by the
* drawn bias cell. `pre` carries its next stage as in the channel: ten
* feedback copies into node x, whose MIMs are C_d, then the kit resistor R1.
* The shaper amplifier is not in this configuration: R1 returns to vref_sh,
* the quiet reference that the bias cell makes and that the amplifier's
* virtual ground sits at in the channel.
.param ileak=0
.include ../spice/shaper.spice

* supply through 1 ohm
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1

* 10 uA bench reference with a real source impedance, range 0
iref vdd iref 10u
rref iref 0 10meg
rrng0 rng0 0 1k
rrng1 rng1 0 1k

* detector: strip capacitance and a reverse-biased leakage diode
cdet in 0 {cdet}
vbias_det det_bias 0 -2
ddet det_bias in dleak temp=27
.model dleak d is={max(ileak,1e-18)} n=1 xti=0 eg=0.1 rs=0 cjo=0

xbias iref rng0 rng1 ipre ish ibuf vbt vref_fb vref_sh vdd 0 bias
xpre  ing pre ipre vdd 0 preamp
xfb   in pre vref_fb vbt rng0 rng1 vdd 0 feedback

* the next stage: pole-zero copies and R1, as in spice/shaper.spice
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
xr1 x vref_sh 0 sky130_fd_pr__res_high_po W=0.35 L={r1_length}

* estimated wire loads of the parts not drawn: in to the pad, pre to the
* copies, x, and vbt and vref_fb from the bias cell to the eleven cells
cwire_in  in  0 50f
cwire_pre pre 0 20f
cwire_x   x   0 40f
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
.endc
.end
