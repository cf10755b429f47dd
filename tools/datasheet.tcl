# ----------------------------------------------------------------------------
# datasheet.tcl  the datasheet's tables from a sign-off run
# ----------------------------------------------------------------------------
#   tclsh tools/datasheet.tcl TEMPLATE RUN OUTPUT
#
# TEMPLATE is doc/datasheet.md.in, hand-written, with the marks @ELECTRICAL@,
# @MISMATCH@, @MODEL@ and @MODELPARAMS@; RUN is the folder of a whole
# `signoff run signoff/holvane.toml` (build/signoff/holvane), whose
# spec/table.md and spec/values.csv give every row's figures and whose model
# bench folders give the model's figures at each corner. Writes OUTPUT, which
# then says that it is generated.

source [file join [file dirname [file normalize [info script]]] modelfit.tcl]
package require csv

namespace eval ::datasheet {}

# table.md rows: about limit worst unit where least greatest status
proc ::datasheet::tableRows {path} {
    set rows {}
    foreach line [split [::measure::readText $path] \n] {
        if {![string match "| *" $line] || [string match "| Row *" $line] || [string match "|---*" $line]} continue
        set cells [lmap cell [split [string range $line 1 end-1] |] {string trim $cell}]
        if {[llength $cells] != 8} {
            ::measure::fail "$path: a row of [llength $cells] cells: $line"
        }
        lappend rows $cells
    }
    return $rows
}

# values.csv: row name -> list of {where value unit netlist}, in order
proc ::datasheet::values {path} {
    set order {}
    set values [dict create]
    set lines [split [string trim [::measure::readText $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        ::measure::fail "$path: unexpected header [lindex $lines 0]"
    }
    foreach line [lrange $lines 1 end] {
        set fields [::csv::split $line]
        if {[llength $fields] != 5} {
            ::measure::fail "$path: a line of [llength $fields] fields: $line"
        }
        lassign $fields row where value unit netlist
        if {![dict exists $values $row]} {lappend order $row}
        dict lappend values $row [list $where $value $unit $netlist]
    }
    list $order $values
}

proc ::datasheet::number {text} {
    if {$text eq ""} {return ""}
    format %.4g $text
}

# the typical figure: the first value at tt
proc ::datasheet::typical {entries} {
    foreach entry $entries {
        lassign $entry where value
        if {[lindex $where 0] eq "tt"} {return $value}
    }
    return ""
}

proc ::datasheet::source {entries} {
    set kinds [lsort -unique [lmap entry $entries {lindex $entry 3}]]
    set names {}
    foreach kind $kinds {
        switch -- $kind {
            schematic {lappend names "drawn core extracted, others schematic"}
            "" {}
            default {lappend names $kind}
        }
    }
    join $names "; "
}

proc ::datasheet::electrical {table order values mismatch} {
    set text "| row | what | conditions of the worst | min | typ | max | limit | unit | status | source |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|\n"
    foreach row $order cells $table {
        lassign $cells about limit worst unit where least greatest status
        set entries [dict get $values $row]
        set isMismatch [string match "*sample*" $where]
        if {$isMismatch != $mismatch} continue
        set typ [expr {$mismatch ? "" : [number [typical $entries]]}]
        append text "| $row | $about | $where | [number $least] | $typ | [number $greatest] | $limit | $unit | $status | [source $entries] |\n"
    }
    return $text
}

# the model bench's figures at each corner
proc ::datasheet::model {run} {
    set corners {}
    foreach dir [lsort [glob -nocomplain -directory [file join $run spec model] -type d *]] {
        set log [file join $dir command.log]
        if {![file exists $log]} continue
        lappend corners [file tail $dir] [::modelfit::figures [::measure::readText $log] $log]
    }
    if {![llength $corners]} {
        ::measure::fail "$run/spec/model holds no model bench run"
    }
    return $corners
}

proc ::datasheet::modelTable {corners} {
    set text "| corner | error at 4 fC (%) | gain, transistors (mV/fC) | gain, model (mV/fC) | peaking time, transistors (ns) | peaking time, model (ns) | ENC at 5 pF, model (e rms) |\n|---|---|---|---|---|---|---|\n"
    foreach {corner f} $corners {
        lassign [::modelfit::need $f {err_pct peak_mv_transistors_leak0 gain_mv_fc_model
            tpeak_ns_transistors_leak0 tpeak_ns_model_leak0 enc_e_model} $corner] \
            err peakT gainM tpeakT tpeakM enc
        append text [format "| %s | %.2f | %.2f | %.2f | %.2f | %.2f | %.0f |\n" $corner $err \
            [expr {$peakT / 4.0}] $gainM $tpeakT $tpeakM $enc]
    }
    return $text
}

proc ::datasheet::paramTable {corners} {
    set names {gf_range0_us gf_range1_us gf_range2_us gf_range3_us isat_range0_na
        isat_range3_na cf_ff a0_pre gbw_pre_mhz r_pre_ohm tau_d_ns tau_i_ns a0_sh
        gbw_sh_mhz a_buf en_white_nv en_1khz_nv g_blh_us tau_blh_ms}
    set text "| parameter |"
    set rule "|---|"
    foreach {corner f} $corners {
        append text " $corner |"
        append rule "---|"
    }
    append text "\n$rule\n"
    foreach name $names {
        append text "| $name |"
        foreach {corner f} $corners {
            append text " [number [lindex [::modelfit::need $f [list $name] $corner] 0]] |"
        }
        append text "\n"
    }
    return $text
}

proc ::datasheet::main {template run output} {
    set table [tableRows [file join $run spec table.md]]
    lassign [values [file join $run spec values.csv]] order values
    # rows with no value at all (not measured) have no line in values.csv
    set named {}
    foreach cells $table {
        if {[lindex $cells 2] eq ""} {
            lappend named [lindex $cells 0]
        }
    }
    if {[llength $order] + [llength $named] != [llength $table]} {
        ::measure::fail "table.md has [llength $table] rows, values.csv [llength $order] rows\
            and [llength $named] rows without a value"
    }
    set measured [lmap cells $table {expr {[lindex $cells 2] eq "" ? [continue] : $cells}}]
    set corners [model $run]
    set text [::measure::readText $template]
    # the commit of the checkout that the run folder is in
    set checkout [file dirname [file dirname [file dirname [file normalize $run]]]]
    if {[catch {exec git -C $checkout rev-parse --short HEAD} commit]} {
        ::measure::fail "cannot read the commit of $checkout: $commit"
    }
    set text [string map [list @RUN@ "`signoff run signoff/holvane.toml` in a checkout of commit $commit" \
        @ELECTRICAL@ [electrical $measured $order $values 0] \
        @MISMATCH@ [electrical $measured $order $values 1] \
        @MODEL@ [modelTable $corners] \
        @MODELPARAMS@ [paramTable $corners]] $text]
    set head "<!-- generated by tools/datasheet.tcl from doc/datasheet.md.in and a run of commit $commit; edit the template -->\n"
    set channel [open $output w]
    puts -nonewline $channel $head$text
    close $channel
}

if {[::measure::isMain]} {
    if {[catch {
        if {[llength $::argv] != 3} {
            ::measure::fail "usage: datasheet.tcl TEMPLATE RUN OUTPUT"
        }
        ::datasheet::main {*}$::argv
    } message]} {
        puts stderr "error: $message"
        exit 1
    }
    exit 0
}
