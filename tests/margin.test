# ----------------------------------------------------------------------------
# margin.test  saturated devices found by their nets, and their margins
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tools margin.tcl]
useScratch margin

proc found {list} {
    lassign [::margin::readList [caseFile $list]] instances devices
    ::margin::match $instances $devices \
        [::margin::readNetlist [caseFile margin_netlist.spice]]
}

# finding devices
test margin-1.1 {schematic device by its nets} -body {
    lindex [found margin_list.tab] 0
} -result {amp tail m.xdut.xamp.xmt.msky130_fd_pr__nfet_01v8}
test margin-1.2 {extracted fingers, drain and source either way, every instance} -body {
    lmap item [lrange [found margin_list.tab] 1 end] {lindex $item 2}
} -result {m.xdut.xfb.x0.msky130_fd_pr__pfet_01v8 m.xdut.xfb.x1.msky130_fd_pr__pfet_01v8 m.xdut.xcopy0.x0.msky130_fd_pr__pfet_01v8 m.xdut.xcopy0.x1.msky130_fd_pr__pfet_01v8}
test margin-1.3 {the diode of the mirror is not its output} -body {
    lsearch -all -inline [found margin_list.tab] *x2*
} -result {}
test margin-1.4 {a capacitor is no device} -body {
    dict get [::margin::readNetlist [caseFile margin_netlist.spice]] fb
} -match glob -result {{x0 vdd da in sky130_fd_pr__pfet_01v8} * {x2 da da vdd sky130_fd_pr__pfet_01v8}}

# the least margin, in mV, whatever the order of the lines
test margin-2.1 {least of each cell and of all} -body {
    lindex [::margin::summarise [read [open [caseFile margin_printed.txt]]]] 0
} -result {margin_amp_mv 300.0 margin_fb_mv 80.0 margin_mv 80.0}
test margin-2.2 {least in the other order} -body {
    lindex [::margin::summarise [read [open [caseFile margin_printed_reversed.txt]]]] 0
} -result {margin_fb_mv 80.0 margin_amp_mv 300.0 margin_mv 80.0}
test margin-2.3 {the least device's label and the count} -body {
    lrange [::margin::summarise [read [open [caseFile margin_printed.txt]]]] 1 2
} -result {out 4}
test margin-2.4 {a negative margin is the least} -body {
    dict get [lindex [::margin::summarise "margin a x p = 0.2\nmargin b y q = -0.05"] 0] margin_mv
} -result -50.0

# control lines
test margin-3.1 {one let and one echo a finger} -body {
    ::margin::controlLines {{amp tail m.xdut.xamp.xmt.msky130_fd_pr__nfet_01v8}}
} -result {{let margin0 = abs(@m.xdut.xamp.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamp.xmt.msky130_fd_pr__nfet_01v8[vdsat])} {echo "margin amp tail m.xdut.xamp.xmt.msky130_fd_pr__nfet_01v8 = $&margin0"}}

# refused inputs
foreach {name body} {
    garbled_list   {found margin_garbled.tab}
    short_device   {found margin_short.tab}
    no_instance    {found margin_no_instance.tab}
    absent_device  {found margin_absent.tab}
    missing_list   {::margin::readList [file join $root tests cases none.tab]}
    missing_netlist {::margin::readNetlist [file join $root tests cases none.spice]}
    garbled_value  {::margin::summarise [read [open [caseFile margin_printed_garbled.txt]]]}
    nothing_printed {::margin::summarise "Circuit: margin run"}
} {
    test margin-4.$name "refused: $name" -body $body -returnCodes error -match glob -result *
}
test margin-4.outside "refused: run outside signoff" -body {
    runTool margin.tcl
} -match glob -result {1 {} {error: SIGNOFF_HEADER is not set*}}

file delete -force $scratch
cleanupTests
