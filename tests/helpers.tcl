# ----------------------------------------------------------------------------
# helpers.tcl  case files and tool runs shared by the tests
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
unset -nocomplain env(SIGNOFF_DIR)

# a scratch folder of this test file's own
proc useScratch {name} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set ::scratch [file join $base holvane-$name-[pid]]
    file mkdir $::scratch
}

# a committed input in tests/cases; a missing one is an error, so the test
# that asks for it fails instead of passing as a refused input
proc caseFile {name} {
    set path [file join $::root tests cases $name]
    if {![file isfile $path]} {
        error "case file missing: $path"
    }
    return $path
}

# a computed input in the scratch folder
proc writeCase {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# exit status, stdout, stderr of a tool run
proc runTool {tool args} {
    set errorPath [file join $::scratch stderr.txt]
    set channel [open |[list [info nameofexecutable] \
        [file join $::root tools $tool] {*}$args 2> $errorPath] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set channel [open $errorPath r]
    set errors [read $channel]
    close $channel
    list $status [string trim $output] [string trim $errors]
}
