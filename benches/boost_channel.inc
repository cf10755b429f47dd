* ----------------------------------------------------------------------------
* boost_channel.inc  the channel with the booster nets brought out
* ----------------------------------------------------------------------------
* As in holvane.spice; the probed copy of the preamplifier is made by make.
.include ../build/netlist/preamp_probe.spice

xbias iref rng0 rng1 ipre ish ibuf vbt vref_fb vref_sh vdd 0 bias
xpre  in pre ipre vdd 0 g2 g2_gate g4 g4_gate preamp_probe
xfb   in pre vref_fb vbt rng0 rng1 vdd 0 feedback
xsh   pre sh vref_fb vref_sh vbt rng0 rng1 ish vdd 0 shaper
xbuf  sh out ibuf vdd 0 buffer
cwire_in  in  0 50f
cwire_pre pre 0 20f
cwire_sh  sh  0 15f
cwire_vbt vbt     0 30f
cwire_fb  vref_fb 0 30f
