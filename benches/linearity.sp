* linearity.sp  nine hits from 0.5 to 8 fC, 1 us apart
* parameters set by the rows: ileak
.param cdet=5p
.include common.inc
.include ../spice/shaper.spice
.include ../spice/holvane.spice

* hits: 1 ns rise, 4 ns fall; peak current 2q/5n
.param ip=0.4e-15/1n
ihit in 0 pwl(0 0
+ 0.5u 0 0.501u {0.5*ip} 0.505u 0
+ 1.5u 0 1.501u {1*ip}   1.505u 0
+ 2.5u 0 2.501u {2*ip}   2.505u 0
+ 3.5u 0 3.501u {3*ip}   3.505u 0
+ 4.5u 0 4.501u {4*ip}   4.505u 0
+ 5.5u 0 5.501u {5*ip}   5.505u 0
+ 6.5u 0 6.501u {6*ip}   6.505u 0
+ 7.5u 0 7.501u {7*ip}   7.505u 0
+ 8.5u 0 8.501u {8*ip}   8.505u 0)

xdut in out iref rng0 rng1 vdd 0 holvane

.control
save v(out)
tran 0.1n 8.7u 0 1n
meas tran base1 find v(out) at=0.499u
meas tran low1 min v(out) from=0.5u to=0.7u
meas tran base2 find v(out) at=1.499u
meas tran low2 min v(out) from=1.5u to=1.7u
meas tran base3 find v(out) at=2.499u
meas tran low3 min v(out) from=2.5u to=2.7u
meas tran base4 find v(out) at=3.499u
meas tran low4 min v(out) from=3.5u to=3.7u
meas tran base5 find v(out) at=4.499u
meas tran low5 min v(out) from=4.5u to=4.7u
meas tran base6 find v(out) at=5.499u
meas tran low6 min v(out) from=5.5u to=5.7u
meas tran base7 find v(out) at=6.499u
meas tran low7 min v(out) from=6.5u to=6.7u
meas tran base8 find v(out) at=7.499u
meas tran low8 min v(out) from=7.5u to=7.7u
meas tran base9 find v(out) at=8.499u
meas tran low9 min v(out) from=8.5u to=8.7u
echo "# charge_C amplitude_V" > linearity.dat
let amp1 = base1 - low1
echo "0.5e-15 $&amp1" >> linearity.dat
let amp2 = base2 - low2
echo "1e-15 $&amp2" >> linearity.dat
let amp3 = base3 - low3
echo "2e-15 $&amp3" >> linearity.dat
let amp4 = base4 - low4
echo "3e-15 $&amp4" >> linearity.dat
let amp5 = base5 - low5
echo "4e-15 $&amp5" >> linearity.dat
let amp6 = base6 - low6
echo "5e-15 $&amp6" >> linearity.dat
let amp7 = base7 - low7
echo "6e-15 $&amp7" >> linearity.dat
let amp8 = base8 - low8
echo "7e-15 $&amp8" >> linearity.dat
let amp9 = base9 - low9
echo "8e-15 $&amp9" >> linearity.dat
.endc
.end
