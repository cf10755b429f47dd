* ----------------------------------------------------------------------------
* common.inc  detector, supply, reference and load shared by benches
* ----------------------------------------------------------------------------

* supply through 1 ohm
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1

* 10 uA bench reference with a real source impedance
iref vdd iref 10u
rref iref 0 10meg

* range straps, range 0
rrng0 rng0 0 1k
rrng1 rng1 0 1k

* detector: strip capacitance and a reverse-biased leakage diode
* temp=27 keeps IS, and so the leakage and its 2qI shot noise, at the set
* value at every corner (ngspice holds EG at 0.1 eV or more)
cdet in 0 {cdet}
vbias_det det_bias 0 -2
ddet det_bias in dleak temp=27
.model dleak d is={max(ileak,1e-18)} n=1 xti=0 eg=0.1 rs=0 cjo=0

* 2 pF modelled ADC input
cadc out 0 2p
