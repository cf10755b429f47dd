* zin.sp  amplifier input impedance at 25 MHz, detector branch taken out
* parameters set by the rows: cdet
.param ileak=0
.param qin=0
.csparam cdet={cdet}
.include common.inc
.include ../spice/shaper.spice
.include ../spice/holvane.spice

itest 0 in dc 0 ac 1

xdut in out iref rng0 rng1 vdd 0 holvane

.control
save v(in)
ac lin 1 25meg 25meg
* the detector's own admittance is taken out of the driving-point impedance
let omega = 2*pi*25e6
let z_node = v(in)
let i_amp = 1 - j(omega*cdet)*z_node
let z_amp = z_node/i_amp
let zin_ohm = mag(z_amp)
echo "zin_ohm = $&zin_ohm"
.endc
.end
