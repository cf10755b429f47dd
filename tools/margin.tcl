# ----------------------------------------------------------------------------
# margin.tcl  saturation margin of listed devices, found by their nets
# ----------------------------------------------------------------------------
# A command bench. Devices are found in $SIGNOFF_NETLIST by cell and by the
# nets on their drain, gate and source, so the same list serves a schematic
# netlist and a flat extracted one, whose devices are renumbered and split
# into fingers. Each finger counts; drain and source may be swapped.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::margin {}

# the list: instance lines give a cell's paths in the channel, device lines
# a saturated device as cell, label, drain, gate, source
proc ::margin::readList {path} {
    set lines [split [::measure::readText $path] \n]
    set instances [dict create]
    set devices {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            instance {
                if {[llength $words] < 3} {
                    ::measure::fail "$path: instance needs a cell and paths: $line"
                }
                dict set instances [lindex $words 1] [lrange $words 2 end]
            }
            device {
                if {[llength $words] != 6} {
                    ::measure::fail "$path: device needs cell label drain gate source: $line"
                }
                lappend devices [lrange $words 1 end]
            }
            default {
                ::measure::fail "$path: unparsed line: $line"
            }
        }
    }
    if {![llength $devices]} {
        ::measure::fail "$path: no devices listed"
    }
    foreach device $devices {
        if {![dict exists $instances [lindex $device 0]]} {
            ::measure::fail "$path: cell [lindex $device 0] has no instance line"
        }
    }
    list $instances $devices
}

# MOS instances of each subcircuit: cell -> list of {name drain gate source model}
proc ::margin::readNetlist {path} {
    set text [::measure::readText $path]
    # join continuation lines
    regsub -all {\n\+} $text { } text
    set cells [dict create]
    set cell ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $words]} continue
        switch -glob -- [lindex $words 0] {
            .subckt {
                set cell [lindex $words 1]
                dict set cells $cell {}
            }
            .ends {
                set cell ""
            }
            x* {
                if {$cell eq ""} continue
                set model ""
                foreach word [lrange $words 1 end] {
                    if {[string match *=* $word]} break
                    set model $word
                }
                if {[regexp {^sky130_fd_pr__[np]fet_\w+$} $model]} {
                    lassign [lrange $words 1 3] drain gate source
                    dict lappend cells $cell [list [lindex $words 0] $drain $gate $source $model]
                }
            }
        }
    }
    return $cells
}

# every finger of every listed device: label path model
proc ::margin::match {instances devices cells} {
    set found {}
    foreach device $devices {
        lassign $device cell label drain gate source
        if {![dict exists $cells $cell]} {
            ::measure::fail "netlist has no subcircuit $cell"
        }
        set hits {}
        foreach mos [dict get $cells $cell] {
            lassign $mos name mosDrain mosGate mosSource model
            if {$mosGate ne $gate} continue
            if {!(($mosDrain eq $drain && $mosSource eq $source)
                  || ($mosDrain eq $source && $mosSource eq $drain))} continue
            lappend hits [list $name $model]
        }
        if {![llength $hits]} {
            ::measure::fail "$cell: no device with drain $drain, gate $gate, source $source ($label)"
        }
        foreach path [dict get $instances $cell] {
            foreach hit $hits {
                lassign $hit name model
                lappend found [list $cell $label "m.$path.$name.m$model"]
            }
        }
    }
    return $found
}

# control lines that print each finger's margin in volts
proc ::margin::controlLines {found} {
    set lines {}
    set index 0
    foreach item $found {
        lassign $item cell label device
        lappend lines "let margin$index = abs(@$device\[vds\]) - abs(@$device\[vdsat\])" \
            "echo \"margin $cell $label $device = \$&margin$index\""
        incr index
    }
    return $lines
}

# printed margins: the least, in mV, of each cell and of all
proc ::margin::summarise {text} {
    set worst [dict create]
    set count 0
    foreach line [split $text \n] {
        if {![regexp {^margin (\S+) (\S+) (\S+) = (\S+)\s*$} $line -> cell label device value]} continue
        set volts [::measure::number $value "margin of $device"]
        incr count
        if {![dict exists $worst $cell] || $volts < [lindex [dict get $worst $cell] 0]} {
            dict set worst $cell [list $volts $label]
        }
    }
    if {!$count} {
        ::measure::fail "no margin printed"
    }
    set figures {}
    set least ""
    dict for {cell entry} $worst {
        lassign $entry volts label
        lappend figures margin_${cell}_mv [expr {1000.0 * $volts}]
        if {$least eq "" || $volts < [lindex $least 0]} {
            set least $entry
        }
    }
    lappend figures margin_mv [expr {1000.0 * [lindex $least 0]}]
    list $figures [lindex $least 1] $count
}

# the deck: the channel idle, as benches/margin.inc wires it
proc ::margin::deck {header netlist channel found} {
    set lines [list "* margin run, written by tools/margin.tcl" \
        ".include \"$header\"" ".include \"$netlist\""]
    foreach {name value} {qin 0 cdet 5p ileak 0} {
        if {![info exists ::env(SIGNOFF_[string toupper $name])]} {
            lappend lines ".param $name=$value"
        }
    }
    lappend lines ".include \"$channel\""
    # a row that sets the range drives the straps
    if {[info exists ::env(SIGNOFF_RANGE)]} {
        lappend lines ".include \"[file join [file dirname $channel] range.inc]\""
    }
    lappend lines ".control" "op" {*}[controlLines $found] ".endc" ".end"
    join $lines \n
}

proc ::margin::main {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            ::measure::fail "$name is not set: run as a signoff command bench"
        }
    }
    set root [pwd]
    lassign [readList [file join $root benches margin.tab]] instances devices
    set found [match $instances $devices [readNetlist $::env(SIGNOFF_NETLIST)]]
    set deckPath [file join $::env(SIGNOFF_DIR) margin.sp]
    set channel [open $deckPath w]
    puts $channel [deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
        [file join $root benches margin.inc] $found]
    close $channel
    if {[catch {exec ngspice -b $deckPath 2>@1} text]} {
        ::measure::fail "ngspice on $deckPath: $text"
    }
    set logPath [file join $::env(SIGNOFF_DIR) margin.log]
    set log [open $logPath w]
    puts $log $text
    close $log
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b} $line]} {
            ::measure::fail "ngspice on $deckPath: $line"
        }
    }
    lassign [summarise $text] figures label count
    if {$count != [llength $found]} {
        ::measure::fail "$deckPath: [llength $found] margins asked, $count printed"
    }
    foreach {name value} $figures {
        puts "$name = [format %.6g $value]"
    }
    puts "margin_fingers = $count"
}

if {[::measure::isMain]} {
    if {[catch {::margin::main} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
