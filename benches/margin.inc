* ----------------------------------------------------------------------------
* margin.inc  the channel idle, for the saturation margins of tools/margin.tcl
* ----------------------------------------------------------------------------
.include common.inc
.include ../spice/shaper.spice
.include ../spice/holvane.spice

xdut in out iref rng0 rng1 vdd 0 holvane
