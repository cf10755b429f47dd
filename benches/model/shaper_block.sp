* shaper_block.sp  the shaper's parts alone, for the model: R1, R2 and C2 as
* the kit makes them at the corner, and the amplifier's open-loop gain and
* pole (with its loads as in the channel: wire, buffer, holder's filter), its
* output resistance and its input capacitance.
* The amplifier's loop is closed for DC by 1 GH from sh to vg and open for AC.
* Run by tools/model.tcl beside header.spice, cells.spice, range.inc and
* shaper.spice.
.include header.spice
.include cells.spice
.include shaper.spice
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
iref vdd iref 10u
rref iref 0 10meg
rrng0 rng0 0 1k
rrng1 rng1 0 1k
.include range.inc
xbias iref rng0 rng1 ipre ish ibuf vbt vref_fb vref_sh vdd 0 bias
vpre ipre_l 0 {vdd-0.7}
rpre ipre_l ipre 1k

* R1, R2 at 1.0 V about 0.1 V, C2 at 1 MHz
vr1a r1a 0 1.05
vr1b r1b 0 0.95
xr1 r1a r1b 0 sky130_fd_pr__res_high_po W=0.35 L={r1_length}
vr2a r2a 0 1.05
vr2b r2b 0 0.95
xr2 r2a r2b 0 sky130_fd_pr__res_high_po W=0.35 L={r2_length}
vc2a c2a 0 1.0 ac 1
xc2 c2a 0 sky130_fd_pr__cap_mim_m3_1 W={c2_side} L={c2_side} MF=1

* the amplifier with the loads it has in the channel
xamp vg sh vref_sh ish vdd 0 shaper_amp
xblh sh vgb vref_sh ish vdd 0 blh
vgb vgb 0 0.9
cwire_vg vg 0 15f
cwire_sh sh 0 15f
xbuf sh out ibuf vdd 0 buffer
cadc out 0 2p
lbrk sh vg 1g

vac src 0 dc 0 ac 0
cac src vg 1
iout 0 sh dc 0 ac 0

.control
save v(vg) v(sh) v(vref_sh) i(vac) i(vr1a) i(vr2a) i(vc2a)
op
echo "vref_sh = $&v(vref_sh)"
let r1 = 0.1/(-i(vr1a))
let r2 = 0.1/(-i(vr2a))
echo "r1 = $&r1"
echo "r2 = $&r2"
alter vac acmag=1
ac dec 1 1k 10meg
let c2 = -imag(i(vc2a))/(2*pi*frequency)
let c2 = c2[4]
echo "c2 = $&c2"
let a_re = real(v(sh)/v(vg))
let a_im = imag(v(sh)/v(vg))
let cin = -imag(i(vac)/v(vg))/(2*pi*frequency)
let a_re_lo = a_re[0]
echo "a_re_lo = $&a_re_lo"
let a_im_lo = a_im[0]
echo "a_im_lo = $&a_im_lo"
let a_re_hi = a_re[4]
echo "a_re_hi = $&a_re_hi"
let a_im_hi = a_im[4]
echo "a_im_hi = $&a_im_hi"
let c_vg = cin[4]
echo "c_vg = $&c_vg"
* output impedance at 10 MHz, input held: 1 A into sh
alter vac acmag=0
alter iout acmag=1
ac lin 1 10meg 10meg
let z_re_hi = real(v(sh))
echo "z_re_hi = $&z_re_hi"
.endc
.end
