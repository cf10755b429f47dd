* fb_block.sp  the feedback cell alone, for the model: g_f, saturation,
* C_f, its loads on both ports and its parallel noise, in the range set
* Run by tools/model.tcl in a folder that holds header.spice (the corner),
* cells.spice (the cells as signed off) and range.inc.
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
* the blocks the bias feeds, at their idle levels
vpre ipre_l 0 {vdd-0.7}
rpre ipre_l ipre 1k
vsh ish_l 0 0.7
rsh ish_l ish 1k
vbuf ibuf_l 0 0.7
rbuf ibuf_l ibuf 1k

* `in` held at the input gate's level; `out` vdiff above vref_fb
vin in 0 0.55 ac 0
vdiff out vref_fb dc 0 ac 1
xdut in out vref_fb vbt rng0 rng1 vdd 0 feedback
* the current out of `in` as a voltage, for .noise
hsense nsense 0 vin 1

.control
save i(vin) i(vdiff) v(vref_fb) v(nsense) onoise_spectrum
op
let i0 = i(vin)
set i0 = "$&i0"
echo "vref_fb = $&v(vref_fb)"
* g_f from a 1 mV step each way; the sign: current out of `in` as out rises
dc vdiff -1m 1m 1m
let gf = (i(vin)[2] - i(vin)[0])/2m
echo "g_f = $&gf"
* saturation each way, 1 V off balance
dc vdiff -1 1 1
let isp = i(vin)[2] - $i0
let isn = $i0 - i(vin)[0]
echo "isat_p = $&isp"
echo "isat_n = $&isn"
* C_f and the load on `out` at 100 MHz, from the currents of both sources:
* above the pair's own lead and its mirrors' lag, which move Im(y)/w between
* 37 and 58 fF from 0.1 to 10 MHz at ff_cold_hv_low (42.5 fF at 100 MHz)
ac lin 1 100meg 100meg
let cf = imag(i(vin))/(2*pi*100e6)
let cout = -imag(i(vdiff))/(2*pi*100e6)
echo "c_f = $&cf"
echo "c_out = $&cout"
* load on `in`, at 100 MHz too: a copy's load on x
alter vdiff acmag=0
alter vin acmag=1
ac lin 1 100meg 100meg
let cin = -imag(i(vin))/(2*pi*100e6)
echo "c_inport = $&cin"
* parallel noise out of `in`, white, at 1 MHz
noise v(nsense) vdiff lin 1 1meg 1meg
let in2 = onoise_spectrum^2
echo "in_f = $&in2"
.endc
.end
