* ----------------------------------------------------------------------------
* shaper.spice  CR-RC shaper with its pole-zero copies
* ----------------------------------------------------------------------------
* The ten copies of the feedback cell see `pre` exactly as the preamplifier's
* own feedback does, so they hand the shaper ten times the detector current,
* saturation included. Their capacitors are C_d of the CR differentiator.

* passive sizes, shared with the shaper loop bench
.param r1_length = 16.5
.param r2_length = 241
.param c2_side   = 3.865

.subckt shaper pre sh vref_fb vref_sh vbt rng0 rng1 ib vdd vss

* pole-zero copies, repeated instances
xcopy0 x pre vref_fb vbt rng0 rng1 vdd vss feedback
xcopy1 x pre vref_fb vbt rng0 rng1 vdd vss feedback
xcopy2 x pre vref_fb vbt rng0 rng1 vdd vss feedback
xcopy3 x pre vref_fb vbt rng0 rng1 vdd vss feedback
xcopy4 x pre vref_fb vbt rng0 rng1 vdd vss feedback
xcopy5 x pre vref_fb vbt rng0 rng1 vdd vss feedback
xcopy6 x pre vref_fb vbt rng0 rng1 vdd vss feedback
xcopy7 x pre vref_fb vbt rng0 rng1 vdd vss feedback
xcopy8 x pre vref_fb vbt rng0 rng1 vdd vss feedback
xcopy9 x pre vref_fb vbt rng0 rng1 vdd vss feedback

* differentiator resistor, tau_d = R1 C_d
xr1 x vg vss sky130_fd_pr__res_high_po W=0.35 L={r1_length}

* integrator, tau_i = R2 C2
xr2 sh vg vss sky130_fd_pr__res_high_po W=0.35 L={r2_length}
xc2 sh vg sky130_fd_pr__cap_mim_m3_1 W={c2_side} L={c2_side} MF=1

* estimated wire loads: the ten copies meet at x, the amplifier input at vg
cwire_vg vg vss 15f
cwire_x  x  vss 40f

xamp vg sh vref_sh ib vdd vss shaper_amp

* baseline holder: sinks the copies' share of the leakage from vg, so that
* sh rests at vref_sh whatever the leakage (ten times it would pass R2)
xblh sh vg vref_sh ib vdd vss blh
.ends shaper
