* margin_pre.sp  saturation margin of the preamplifier's devices, idle
* parameters: ileak (10 nA unless set), cdet (5 pF unless set)
* Prints margin_DEV_mv = |V_DS| - |V_DSAT| in mV for each device of the
* preamplifier meant to be saturated, and pre_margin_mv, the worst of them.
* Covered: Min Mcn Mbn Mbnl Mld Mcp Mbp Mbpd Mbpm Mbpl Mref Mpn Mnd Mfol Mfs
* (the diodes Mref, Mnd and Mbpd are saturated by construction, and are kept
* as a check on the probe). Left out: Mcf, a MOS capacitor with no V_DS, and
* Mstart, the start-up device, which is off (V_GS < 0.1 V) in operation.
* The probes use the schematic's device names: on a drawn preamplifier, run
* this bench on the schematic.
.param cdet=5p
.param ileak=10n
.param qin=0
.include common.inc
.include ../spice/shaper.spice
.include ../spice/holvane.spice

xdut in out iref rng0 rng1 vdd 0 holvane

.control
op
let margin_min_mv = 1000*(abs(@m.xdut.xpre.xmin.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xpre.xmin.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_mcn_mv = 1000*(abs(@m.xdut.xpre.xmcn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xpre.xmcn.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mbn_mv = 1000*(abs(@m.xdut.xpre.xmbn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xpre.xmbn.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mbnl_mv = 1000*(abs(@m.xdut.xpre.xmbnl.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xpre.xmbnl.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_mld_mv = 1000*(abs(@m.xdut.xpre.xmld.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xpre.xmld.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_mcp_mv = 1000*(abs(@m.xdut.xpre.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xpre.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_mbp_mv = 1000*(abs(@m.xdut.xpre.xmbp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xpre.xmbp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_mbpd_mv = 1000*(abs(@m.xdut.xpre.xmbpd.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xpre.xmbpd.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_mbpm_mv = 1000*(abs(@m.xdut.xpre.xmbpm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xpre.xmbpm.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_mbpl_mv = 1000*(abs(@m.xdut.xpre.xmbpl.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xpre.xmbpl.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_mref_mv = 1000*(abs(@m.xdut.xpre.xmref.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xpre.xmref.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_mpn_mv = 1000*(abs(@m.xdut.xpre.xmpn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xpre.xmpn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_mnd_mv = 1000*(abs(@m.xdut.xpre.xmnd.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xpre.xmnd.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_mfol_mv = 1000*(abs(@m.xdut.xpre.xmfol.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xdut.xpre.xmfol.msky130_fd_pr__nfet_03v3_nvt[vdsat]))
let margin_mfs_mv = 1000*(abs(@m.xdut.xpre.xmfs.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xpre.xmfs.msky130_fd_pr__nfet_01v8[vdsat]))
let pre_margin_mv = margin_min_mv
if margin_mcn_mv < pre_margin_mv
  let pre_margin_mv = margin_mcn_mv
end
if margin_mbn_mv < pre_margin_mv
  let pre_margin_mv = margin_mbn_mv
end
if margin_mbnl_mv < pre_margin_mv
  let pre_margin_mv = margin_mbnl_mv
end
if margin_mld_mv < pre_margin_mv
  let pre_margin_mv = margin_mld_mv
end
if margin_mcp_mv < pre_margin_mv
  let pre_margin_mv = margin_mcp_mv
end
if margin_mbp_mv < pre_margin_mv
  let pre_margin_mv = margin_mbp_mv
end
if margin_mbpd_mv < pre_margin_mv
  let pre_margin_mv = margin_mbpd_mv
end
if margin_mbpm_mv < pre_margin_mv
  let pre_margin_mv = margin_mbpm_mv
end
if margin_mbpl_mv < pre_margin_mv
  let pre_margin_mv = margin_mbpl_mv
end
if margin_mref_mv < pre_margin_mv
  let pre_margin_mv = margin_mref_mv
end
if margin_mpn_mv < pre_margin_mv
  let pre_margin_mv = margin_mpn_mv
end
if margin_mnd_mv < pre_margin_mv
  let pre_margin_mv = margin_mnd_mv
end
if margin_mfol_mv < pre_margin_mv
  let pre_margin_mv = margin_mfol_mv
end
if margin_mfs_mv < pre_margin_mv
  let pre_margin_mv = margin_mfs_mv
end
echo "margin_min_mv = $&margin_min_mv"
echo "margin_mcn_mv = $&margin_mcn_mv"
echo "margin_mbn_mv = $&margin_mbn_mv"
echo "margin_mbnl_mv = $&margin_mbnl_mv"
echo "margin_mld_mv = $&margin_mld_mv"
echo "margin_mcp_mv = $&margin_mcp_mv"
echo "margin_mbp_mv = $&margin_mbp_mv"
echo "margin_mbpd_mv = $&margin_mbpd_mv"
echo "margin_mbpm_mv = $&margin_mbpm_mv"
echo "margin_mbpl_mv = $&margin_mbpl_mv"
echo "margin_mref_mv = $&margin_mref_mv"
echo "margin_mpn_mv = $&margin_mpn_mv"
echo "margin_mnd_mv = $&margin_mnd_mv"
echo "margin_mfol_mv = $&margin_mfol_mv"
echo "margin_mfs_mv = $&margin_mfs_mv"
echo "pre_margin_mv = $&pre_margin_mv"
.endc
.end
