# ----------------------------------------------------------------------------
# measure.tcl  shared table reading and command-line running
# ----------------------------------------------------------------------------

namespace eval ::measure {
    # plain decimal, no hex, no octal, no NaN or Inf
    variable numberPattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable largest 1.7976931348623157e308
}

proc ::measure::fail {message} {
    return -code error -errorcode {MEASURE INPUT} $message
}

# one field to a finite double
proc ::measure::number {text where} {
    variable numberPattern
    variable largest
    if {![regexp $numberPattern $text]} {
        if {[regexp -nocase {^[-+]?(nan|inf|infinity)$} $text]} {
            fail "$where: not a finite number: \"$text\""
        }
        fail "$where: not a number: \"$text\""
    }
    scan $text %g value
    if {abs($value) > $largest} {
        fail "$where: number out of range: \"$text\""
    }
    return $value
}

# a whole text file
proc ::measure::readText {path} {
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        fail "cannot read $path: $message"
    }
    return $text
}

# data lines as rows of doubles
proc ::measure::readTable {path columns} {
    set text [readText $path]
    set rows {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set where "$path line $lineNumber"
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            fail "$where: expected $columns fields, found [llength $fields]"
        }
        set row {}
        foreach field $fields {
            lappend row [number $field $where]
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        fail "$path: no data lines"
    }
    return $rows
}

# column of a table
proc ::measure::column {rows index} {
    lmap row $rows {lindex $row $index}
}

proc ::measure::requirePoints {rows minimum path} {
    if {[llength $rows] < $minimum} {
        fail "$path: [llength $rows] data lines, at least $minimum needed"
    }
}

proc ::measure::requireIncreasing {values label path} {
    for {set index 1} {$index < [llength $values]} {incr index} {
        set previous [lindex $values [expr {$index - 1}]]
        set value [lindex $values $index]
        if {$value <= $previous} {
            fail "$path: $label not strictly increasing at data line\
                [expr {$index + 1}] ($previous then $value)"
        }
    }
}

proc ::measure::requirePositive {values label path} {
    foreach value $values {
        if {$value <= 0} {
            fail "$path: $label must be positive, found $value"
        }
    }
}

# a table whose first column rises: a sweep or a set of hits
proc ::measure::readRising {path columns minimum label} {
    set rows [readTable $path $columns]
    requirePoints $rows $minimum $path
    set first [column $rows 0]
    requirePositive $first $label $path
    requireIncreasing $first $label $path
    return $rows
}

# arguments or defaults in SIGNOFF_DIR
proc ::measure::paths {arguments defaults usage} {
    if {[llength $arguments] == [llength $defaults]} {
        return $arguments
    }
    if {[llength $arguments] != 0} {
        fail "usage: $usage"
    }
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        fail "SIGNOFF_DIR is not set and no file was given (usage: $usage)"
    }
    lmap name $defaults {file join $::env(SIGNOFF_DIR) $name}
}

# compute all, then print or fail
proc ::measure::run {command defaults usage} {
    if {[catch {
        set figures [{*}$command {*}[paths $::argv $defaults $usage]]
    } message]} {
        puts stderr "error: $message"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = [format %.6g $value]"
    }
    exit 0
}

proc ::measure::isMain {} {
    expr {[info exists ::argv0] &&
          [file normalize [info script]] eq [file normalize $::argv0]}
}

# runs each command of a list as a child process, at most jobs at once, a
# new one as soon as one ends; returns each one's last printed line, in the
# order given. A child that exits non-zero, or prints nothing, is an error.
proc ::measure::pool {commands jobs} {
    variable poolState
    array unset poolState
    set poolState(waiting) {}
    set index 0
    foreach command $commands {
        lappend poolState(waiting) [list $index $command]
        incr index
    }
    set poolState(running) 0
    set poolState(error) ""
    set results [lrepeat [llength $commands] ""]
    while {[llength $poolState(waiting)] || $poolState(running)} {
        while {$poolState(running) < $jobs && [llength $poolState(waiting)] && $poolState(error) eq ""} {
            lassign [lindex $poolState(waiting) 0] index command
            set poolState(waiting) [lrange $poolState(waiting) 1 end]
            set pipe [open |[list {*}$command 2>@stderr] r]
            fconfigure $pipe -blocking 0
            set poolState(text,$pipe) ""
            fileevent $pipe readable [list ::measure::poolRead $pipe $index $command]
            incr poolState(running)
        }
        if {!$poolState(running)} break
        vwait ::measure::poolState(running)
    }
    if {$poolState(error) ne ""} {
        fail $poolState(error)
    }
    foreach key [array names poolState result,*] {
        lset results [lindex [split $key ,] 1] $poolState($key)
    }
    return $results
}

proc ::measure::poolRead {pipe index command} {
    variable poolState
    append poolState(text,$pipe) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set last [lindex [split [string trim $poolState(text,$pipe)] \n] end]
    if {[catch {close $pipe} message]} {
        set poolState(error) "[join $command]: $message"
    } elseif {$last eq ""} {
        set poolState(error) "[join $command]: printed nothing"
    } else {
        set poolState(result,$index) $last
    }
    unset poolState(text,$pipe)
    incr poolState(running) -1
}
