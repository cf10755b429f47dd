* margin_shaper.sp  saturation margin of the shaper amplifier and buffer
* parameters set by the rows: ileak
.param qin=0
.param cdet=5p
.include common.inc
.include ../spice/shaper.spice
.include ../spice/holvane.spice

xdut in out iref rng0 rng1 vdd 0 holvane

.control
op

* vds - vdsat of each device meant to be saturated, in mV
let amp_tail  = abs(@m.xdut.xsh.xamp.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xsh.xamp.xmt.msky130_fd_pr__nfet_01v8[vdsat])
let amp_in    = abs(@m.xdut.xsh.xamp.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xsh.xamp.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let amp_ref   = abs(@m.xdut.xsh.xamp.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xsh.xamp.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let amp_diode = abs(@m.xdut.xsh.xamp.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xsh.xamp.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let amp_mirror = abs(@m.xdut.xsh.xamp.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xsh.xamp.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let amp_output = abs(@m.xdut.xsh.xamp.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xsh.xamp.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let amp_sink  = abs(@m.xdut.xsh.xamp.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xsh.xamp.xm7.msky130_fd_pr__nfet_01v8[vdsat])
let buf_follower = abs(@m.xdut.xbuf.xmfol.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xdut.xbuf.xmfol.msky130_fd_pr__nfet_03v3_nvt[vdsat])
let buf_sink  = abs(@m.xdut.xbuf.xms.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xms.msky130_fd_pr__nfet_01v8[vdsat])

compose amp_all values $&amp_tail $&amp_in $&amp_ref $&amp_diode $&amp_mirror $&amp_output $&amp_sink
compose buf_all values $&buf_follower $&buf_sink
let margin_amp_mv = 1000*vecmin(amp_all)
let margin_buf_mv = 1000*vecmin(buf_all)
let offset_amp_mv = 1000*(v(xdut.xsh.vg) - v(xdut.vref_sh))
echo "margin_amp_mv = $&margin_amp_mv"
echo "margin_buf_mv = $&margin_buf_mv"
echo "offset_amp_mv = $&offset_amp_mv"
.endc
.end
