* model_osdi.sp  the compiled model on the hit of model_replica.sp, for
* tests/model.test
.param vdd=1.8 cdet=5p qin=4f ileak=0
.include common.inc
.include model_params.inc
ihit in 0 pwl(0 0 500n 0 501n {2*qin/5n} 505n 0)
ndut in out holvane
.control
pre_osdi holvane.osdi
save v(out)
tran 0.1n 700n
meas tran base_m find v(out) at=499n
meas tran low_m min v(out) from=500n to=700n
let peak_mv = (base_m - low_m)*1000
echo "peak_mv = $&peak_mv"
.endc
.end
