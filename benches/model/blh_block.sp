* blh_block.sp  the baseline holder in its loop, for the model: its
* transadmittance from sh to the current it sinks from vg, at 0.1 Hz (its
* DC value) and 1 kHz (its integrator's roll-off).
* The channel as far as the buffer, with the holder sensing sh through a 0 V
* source that carries the AC test signal (the loop is closed for DC), and its
* vg current measured by another 0 V source.
* Run by tools/model.tcl beside header.spice, cells.spice, range.inc,
* common.inc and shaper.spice.
.param cdet=5p
.include header.spice
.include cells.spice
.include common.inc
.include range.inc
.include shaper.spice

xbias iref rng0 rng1 ipre ish ibuf vbt vref_fb vref_sh vdd 0 bias
xpre  in pre ipre vdd 0 preamp
xfb   in pre vref_fb vbt rng0 rng1 vdd 0 feedback
cwire_in  in  0 50f
cwire_pre pre 0 20f
cwire_vbt vbt     0 30f
cwire_fb  vref_fb 0 30f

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
xblh sense vgm vref_sh ish vdd 0 blh
vmeas vgm vg dc 0
vprobe sense sh dc 0 ac 1
cwire_sh sh 0 15f
xbuf sh out ibuf vdd 0 buffer

.control
save v(sh) v(sense) i(vmeas)
op
* y = current sunk from vg per volt at the holder's input
ac lin 1 0.1 0.1
let y_dc = real(-i(vmeas)/v(sense))
echo "y_dc = $&y_dc"
ac lin 1 1k 1k
let y_mag = abs(-i(vmeas)/v(sense))
echo "y_mag = $&y_mag"
.endc
.end
