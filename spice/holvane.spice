* ----------------------------------------------------------------------------
* holvane.spice  one Holvane readout channel
* ----------------------------------------------------------------------------

.subckt holvane in out iref rng0 rng1 vdd vss

xbias iref rng0 rng1 ipre ish ibuf vbt vref_fb vref_sh vdd vss bias

* charge preamplifier and its feedback transconductor
xpre in pre ipre vdd vss preamp
xfb  in pre vref_fb vbt rng0 rng1 vdd vss feedback

xsh  pre sh vref_fb vref_sh vbt rng0 rng1 ish vdd vss shaper
xbuf sh out ibuf vdd vss buffer

* estimated wire loads between blocks; in runs from the drawn core to the pad
cwire_in  in  vss 50f
cwire_pre pre vss 20f
cwire_sh  sh  vss 15f
* from the drawn bias cell: vbt to the eleven feedback tails, vref_fb to the
* eleven pairs
cwire_vbt vbt     vss 30f
cwire_fb  vref_fb vss 30f
.ends holvane
