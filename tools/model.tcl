# ----------------------------------------------------------------------------
# model.tcl  the bench `model`: block runs, the model's fit, and the model
#            against the transistor channel on a 4 fC hit
# ----------------------------------------------------------------------------
# A command bench of signoff/holvane.toml: at the corner it is given
# ($SIGNOFF_HEADER, the cells as signed off in $SIGNOFF_NETLIST) it runs the
# block decks of benches/model/, fits the parameters of model/holvane.va
# (tools/modelfit.tcl), runs the channel and the model on the same hit at
# leakage 0 and 10 nA, range 0, and prints err_pct, the worse of the two
# errors on the peak amplitude, with the fitted parameters and the model's
# own gain and ENC (5 pF, from .noise on the model: an estimate).
#
#   tclsh tools/model.tcl            from the project's root, under signoff
#
# Every run is one ngspice process on one thread, in $SIGNOFF_DIR. A run that
# fails, or a figure that is missing, ends the bench with an error.

source [file join [file dirname [file normalize [info script]]] modelfit.tcl]
source [file join [file dirname [file normalize [info script]]] enc.tcl]

namespace eval ::model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # files each run folder holds, under the names the decks include
    variable sources {
        benches/common.inc common.inc
        benches/range.inc range.inc
        spice/shaper.spice shaper.spice
        spice/holvane.spice holvane.spice
        build/model/holvane.osdi holvane.osdi
    }
}

proc ::model::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        ::measure::fail "$name is not set: run this under signoff"
    }
    return $::env($name)
}

proc ::model::copyFile {from to} {
    if {![file exists $from]} {
        ::measure::fail "missing file $from (run make first)"
    }
    if {[file normalize $from] ne [file normalize $to]} {
        file copy -force $from $to
    }
}

# a run folder with the corner's header, the cells and the shared files
proc ::model::prepare {dir header netlist} {
    variable root
    variable sources
    file mkdir $dir
    copyFile $header [file join $dir header.spice]
    copyFile $netlist [file join $dir cells.spice]
    foreach {from to} $sources {
        copyFile [file join $root $from] [file join $dir $to]
    }
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "* written by tools/model.tcl: the kit's start-up, one thread"
    puts $channel "set ngbehavior=hsa"
    puts $channel "set ng_nomodcheck"
    puts $channel "set num_threads=1"
    close $channel
}

# runs benches/model/NAME.sp in dir as NAME.TAG.sp, with .param lines for
# params after its title; returns its figures
proc ::model::run {dir name tag params} {
    variable root
    set text [::measure::readText [file join $root benches model $name.sp]]
    set lines [split $text \n]
    set deck [lindex $lines 0]\n
    dict for {key value} $params {
        append deck ".param $key=$value\n"
    }
    append deck [join [lrange $lines 1 end] \n]
    set base [file join $dir $name.$tag]
    set channel [open $base.sp w]
    puts -nonewline $channel $deck
    close $channel
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b [file tail $base.sp] > [file tail $base.log] 2>@1} message]
    cd $here
    if {$failed} {
        ::measure::fail "ngspice on $base.sp failed: [string range $message 0 400] (see $base.log)"
    }
    set log [::measure::readText $base.log]
    if {[regexp -line {^.*(Error|error:|Fatal|aborted|Timestep too small|singular matrix).*$} $log line]} {
        ::measure::fail "$base.log: $line"
    }
    ::modelfit::figures $log $base.log
}

# every block run at one corner, fitted; returns the card's parts
proc ::model::fit {dir} {
    set ranges {}
    foreach range {0 1 2 3} {
        lappend ranges [::modelfit::feedback \
            [run $dir fb_block r$range [dict create range $range]] "fb_block range $range"]
    }
    set cf [dict get [lindex $ranges 0] c_f]
    set preamp [::modelfit::preamp [run $dir pre_block r0 {range 0}] $cf pre_block]
    set shaper [::modelfit::shaper [run $dir shaper_block r0 {range 0}] shaper_block]
    set buffer [::modelfit::buffer [run $dir buf_block r0 {range 0}] buf_block]
    set holder [::modelfit::holder [run $dir blh_block r0 {range 0 ileak 0}] blh_block]
    list $ranges $preamp $shaper $buffer $holder
}

# writes params.inc (the card at one range) and model.fit (all parts, for
# the records) in dir
proc ::model::writeCard {dir parts range} {
    lassign $parts ranges preamp shaper buffer holder
    set channel [open [file join $dir params.inc] w]
    puts $channel "* params.inc  written by tools/model.tcl from the block runs in this folder"
    puts $channel [::modelfit::card holvane $range $ranges $preamp $shaper $buffer $holder]
    close $channel
    set channel [open [file join $dir model.fit] w]
    puts $channel $parts
    close $channel
}

# the hit on both, at each leakage; returns figures to print
proc ::model::compare {dir parts} {
    writeCard $dir $parts 0
    set figures {}
    set errors {}
    foreach ileak {0 10n} label {0 10} {
        set params [dict create qin 4f ileak $ileak range 0]
        set transistors [run $dir channel_hit i$label $params]
        set model [run $dir model_hit i$label $params]
        lassign [::modelfit::need $transistors {peak_mv tpeak_ns} "channel_hit ileak $ileak"] \
            peakT tpeakT
        lassign [::modelfit::need $model {peak_mv tpeak_ns} "model_hit ileak $ileak"] \
            peakM tpeakM
        set error [::modelfit::errorPct $peakM $peakT "ileak $ileak"]
        lappend errors $label $error
        lappend figures err_pct_leak$label $error \
            peak_mv_transistors_leak$label $peakT peak_mv_model_leak$label $peakM \
            tpeak_ns_transistors_leak$label $tpeakT tpeak_ns_model_leak$label $tpeakM
    }
    lassign [::modelfit::worst $errors] worstLeak worstError
    # the model's own ENC at 5 pF, no leakage, from its .noise (an estimate)
    run $dir model_noise c5 [dict create qin 4f ileak 0 cdet 5p range 0]
    set noise [::enc::measure [file join $dir noise.dat] [file join $dir signal.dat]]
    lappend figures enc_e_model [dict get $noise enc_e] \
        gain_mv_fc_model [expr {[dict get $figures peak_mv_model_leak0] / 4.0}]
    linsert $figures 0 err_pct $worstError err_worst_leak_na $worstLeak
}

# the fitted parameters, in the units a designer reads them in
proc ::model::summary {parts} {
    lassign $parts ranges preamp shaper buffer holder
    set figures {}
    set index 0
    foreach cell $ranges {
        lappend figures gf_range${index}_us [expr {[dict get $cell g_f] * 1e6}] \
            isat_range${index}_na [expr {min([dict get $cell isat_p], [dict get $cell isat_n]) * 1e9}]
        incr index
    }
    set first [lindex $ranges 0]
    set pi $::modelfit::pi
    lappend figures \
        cf_ff [expr {[dict get $first c_f] * 1e15}] \
        a0_pre [dict get $preamp a0_pre] \
        gbw_pre_mhz [expr {[dict get $preamp a0_pre] / [dict get $preamp tau_pre] / (2 * $pi) / 1e6}] \
        r_pre_ohm [dict get $preamp r_pre] \
        tau_d_ns [expr {(10 * ([dict get $first c_f] + [dict get $first c_fx]) + $::modelfit::wireX) * [dict get $shaper r1] * 1e9}] \
        tau_i_ns [expr {[dict get $shaper r2] * [dict get $shaper c2] * 1e9}] \
        a0_sh [dict get $shaper a0_sh] \
        gbw_sh_mhz [expr {[dict get $shaper a0_sh] / [dict get $shaper tau_sh] / (2 * $pi) / 1e6}] \
        a_buf [dict get $buffer a_buf] \
        en_white_nv [expr {sqrt([dict get $preamp e_w2]) * 1e9}] \
        en_1khz_nv [expr {sqrt([dict get $preamp e_w2] + [dict get $preamp k_f] / 1e3) * 1e9}] \
        g_blh_us [expr {[dict get $holder g_blh] * 1e6}] \
        tau_blh_ms [expr {[dict get $holder tau_blh] * 1e3}]
    return $figures
}

proc ::model::main {} {
    set dir [env SIGNOFF_DIR]
    prepare $dir [env SIGNOFF_HEADER] [env SIGNOFF_NETLIST]
    set parts [fit $dir]
    concat [compare $dir $parts] [summary $parts]
}

if {[::measure::isMain]} {
    if {[catch {set figures [::model::main]} message]} {
        puts stderr "error: $message"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = [format %.6g $value]"
    }
    exit 0
}
