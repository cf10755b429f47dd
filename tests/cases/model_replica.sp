* model_replica.sp  the equations of model/holvane.va as plain linear SPICE
* elements (no saturation, no noise, no bow), for tests/model.test: OpenVAF
* has been seen to compile a correct-looking model wrongly
.param vdd=1.8 cdet=5p qin=4f ileak=0 c_pre=20f c_xw=40f
.include common.inc
.include replica_params.inc
ihit in 0 pwl(0 0 500n 0 501n {2*qin/5n} 505n 0)
* preamplifier: p1 = -a0_pre (in - vin0)/(1 + s tau_pre), pre through r_pre
ep1 p1a 0 in 0 {-a0_pre}
vvin0 p1b p1a {a0_pre*vin0}
rp1 p1b p1 1
cp1 p1 0 {tau_pre}
ep1r p1r 0 p1 0 1
vref1 p1v p1r {vref_fb}
rpre p1v pre {r_pre}
cpre pre 0 {c_pre + (ncopy+1)*c_fg}
cin in 0 {c_in}
* feedback and copies, linear
cf pre in {c_f}
gf 0 in pre vrf {g_f0}
vrf vrf 0 {vref_fb}
cfx pre x {ncopy*c_f}
gx 0 x pre vrf {ncopy*g_f0}
cxx x 0 {c_xw + ncopy*c_fx}
* shaper
r1 x vg {r1}
r2 sh vg {r2}
c2 sh vg {c2}
cvg vg 0 {c_vg}
es1 s1a 0 vg vrs {-a0_sh}
vrs vrs 0 {vref_sh}
rs1 s1a s1 1
cs1 s1 0 {tau_sh}
es1r s1r vrs s1 0 1
rsh s1r sh {r_sh}
* buffer, linear
eo oa 0 sh vrs {a_buf}
vo0 ob oa {vout0}
rbuf ob out {r_buf}
.control
save v(out)
tran 0.1n 700n
meas tran base_r find v(out) at=499n
meas tran low_r min v(out) from=500n to=700n
let peak_mv = (base_r - low_r)*1000
echo "peak_mv = $&peak_mv"
.endc
.end
