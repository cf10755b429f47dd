* pre_block.sp  the preamplifier alone, for the model: open-loop gain and
* pole, its output resistance, its input capacitance and its input noise. The feedback cell sets the levels as in the channel, but its `out`
* sees pre through 1 GH and is held still for AC by 1 F: the loop is closed
* for DC and open for AC. `in` is driven through 1 F.
* Run by tools/model.tcl beside header.spice, cells.spice and range.inc.
.include header.spice
.include cells.spice
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
iref vdd iref 10u
rref iref 0 10meg
rrng0 rng0 0 1k
rrng1 rng1 0 1k
.include range.inc
xbias iref rng0 rng1 ipre ish ibuf vbt vref_fb vref_sh vdd 0 bias
vsh ish_l 0 0.7
rsh ish_l ish 1k
vbuf ibuf_l 0 0.7
rbuf ibuf_l ibuf 1k

xpre in pre ipre vdd 0 preamp
xfb  in fbo vref_fb vbt rng0 rng1 vdd 0 feedback
lbrk pre fbo 1g
cbrk fbo 0 1
* the channel's wires at in and pre (spice/holvane.spice)
cwire_in  in  0 50f
cwire_pre pre 0 20f
cwire_vbt vbt 0 30f
cwire_fb  vref_fb 0 30f

vac src 0 dc 0 ac 1
cac src in 1
iout 0 pre dc 0 ac 0

.control
save v(in) v(pre) v(vref_fb) i(vac) inoise_spectrum onoise_spectrum
op
echo "vin0 = $&v(in)"
echo "vpre0 = $&v(pre)"
* gain at 1 kHz and 10 MHz, and input capacitance at 10 MHz, input driven
ac dec 1 1k 10meg
let a_re = real(v(pre)/v(in))
let a_im = imag(v(pre)/v(in))
let cin = -imag(i(vac)/v(in))/(2*pi*frequency)
let a_re_lo = a_re[0]
echo "a_re_lo = $&a_re_lo"
let a_im_lo = a_im[0]
echo "a_im_lo = $&a_im_lo"
let a_re_hi = a_re[4]
echo "a_re_hi = $&a_re_hi"
let a_im_hi = a_im[4]
echo "a_im_hi = $&a_im_hi"
let c_in_all = cin[4]
echo "c_in_all = $&c_in_all"
* output impedance at 10 MHz, input held: 1 A into pre
alter vac acmag=0
alter iout acmag=1
ac lin 1 10meg 10meg
let z_re_hi = real(v(pre))
let z_im_hi = imag(v(pre))
echo "z_re_hi = $&z_re_hi"
echo "z_im_hi = $&z_im_hi"
alter iout acmag=0
alter vac acmag=1
* input noise density at the gate at 1 and 10 MHz, about the band the
* shaper passes (below 1 MHz the bias adds noise that the shaper stops)
noise v(pre) vac lin 1 1meg 1meg
let en2_lo = inoise_spectrum^2
echo "en2_lo = $&en2_lo"
noise v(pre) vac lin 1 10meg 10meg
let en2_hi = inoise_spectrum^2
echo "en2_hi = $&en2_hi"
.endc
.end
