* linearity_range3.sp  linearity with both range straps high (range 3)
* the 10 ohm pull-ups overrule the 1 kohm straps to vss of common.inc
vrng_high rng_high 0 {vdd}
rrng0_high rng_high rng0 10
rrng1_high rng_high rng1 10
.include linearity.sp
