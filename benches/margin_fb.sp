* margin_fb.sp  saturation margin of the feedback and bias devices
* parameters set by the rows: ileak, range (0 to 3)
.param cdet=5p
.csparam range_cs={range}
.include common.inc
.include ../spice/shaper.spice
.include ../spice/holvane.spice

* the 10 ohm drivers overrule the 1 kohm straps to vss of common.inc
vrng0_set rng0_set 0 {vdd*(range - 2*floor(range/2))}
vrng1_set rng1_set 0 {vdd*floor(range/2)}
rrng0_set rng0_set rng0 10
rrng1_set rng1_set rng1 10

xdut in out iref rng0 rng1 vdd 0 holvane

.control
op

* vds - vdsat of every device meant to be saturated, in mV
* min(a, b) is written as (a + b - abs(a - b))/2: < and > redirect in control lines
let worst_fb = 1e6
let worst_bias = 1e6

* main feedback cell and one pole-zero copy, whose output sits at x near 1.3 V
foreach cell xfb xsh.xcopy0
  foreach dev ma mb mnc
    let m = 1000*(abs(@m.xdut.{$cell}.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.{$cell}.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
    echo "margin {$cell}.{$dev} $&m mV"
    let worst_fb = (m + worst_fb - abs(m - worst_fb))/2
  end
  foreach dev mt mca mcb mnd mno
    let m = 1000*(abs(@m.xdut.{$cell}.x{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.{$cell}.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
    echo "margin {$cell}.{$dev} $&m mV"
    let worst_fb = (m + worst_fb - abs(m - worst_fb))/2
  end
  foreach dev mda moa mdb mob
    let m = 1000*(abs(@m.xdut.{$cell}.x{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.{$cell}.x{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
    echo "margin {$cell}.{$dev} $&m mV"
    let worst_fb = (m + worst_fb - abs(m - worst_fb))/2
  end
end

* bias, devices always on
foreach dev mn0 mn0c mnpre mnprec mn1 mncn mnt
  let m = 1000*(abs(@m.xdut.xbias.x{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
  echo "margin xbias.{$dev} $&m mV"
  let worst_bias = (m + worst_bias - abs(m - worst_bias))/2
end
let m = 1000*(abs(@m.xdut.xbias.xmfbr.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmfbr.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "margin xbias.mfbr $&m mV"
let worst_bias = (m + worst_bias - abs(m - worst_bias))/2
foreach dev mp0 mpcn mpsh mpbuf mpfb mpsr mpt0
  let m = 1000*(abs(@m.xdut.xbias.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  echo "margin xbias.{$dev} $&m mV"
  let worst_bias = (m + worst_bias - abs(m - worst_bias))/2
end

* range units, only while their strap is high
let on = range_cs - 2*floor(range_cs/2)
if on gt 0.5
  let m = 1000*(abs(@m.xdut.xbias.xmpt1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmpt1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  echo "margin xbias.mpt1 $&m mV"
  let worst_bias = (m + worst_bias - abs(m - worst_bias))/2
end
let on = floor(range_cs/2)
if on gt 0.5
  let m = 1000*(abs(@m.xdut.xbias.xmpt2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmpt2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  echo "margin xbias.mpt2 $&m mV"
  let worst_bias = (m + worst_bias - abs(m - worst_bias))/2
end

let margin_fb_mv = worst_fb
let margin_bias_mv = worst_bias
let margin_mv = (worst_fb + worst_bias - abs(worst_fb - worst_bias))/2
echo "margin_fb_mv = $&margin_fb_mv"
echo "margin_bias_mv = $&margin_bias_mv"
echo "margin_mv = $&margin_mv"
.endc
.end
