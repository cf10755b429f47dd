* recovery_range.sp  recovery after a hit, range set by the row
* parameters set by the rows: qin, ileak, range (0 to 3)
* the 10 ohm drivers overrule the 1 kohm straps to vss of common.inc
vrng0_set rng0_set 0 {vdd*(range - 2*floor(range/2))}
vrng1_set rng1_set 0 {vdd*floor(range/2)}
rrng0_set rng0_set rng0 10
rrng1_set rng1_set rng1 10
.include recovery.sp
