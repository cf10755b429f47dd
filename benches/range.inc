* ----------------------------------------------------------------------------
* range.inc  range straps driven from the parameter range (0 to 3)
* ----------------------------------------------------------------------------
* The 10 ohm drivers overrule the 1 kohm straps to vss of common.inc.
vrng0_set rng0_set 0 {vdd*(range - 2*floor(range/2))}
vrng1_set rng1_set 0 {vdd*floor(range/2)}
rrng0_set rng0_set rng0 10
rrng1_set rng1_set rng1 10
