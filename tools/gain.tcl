# ----------------------------------------------------------------------------
# gain.tcl  DC gain and peaking of an open-loop response
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] loop.tcl]

namespace eval ::gain {
    variable minimumPoints 10
}

proc ::gain::measure {path} {
    variable minimumPoints
    set rows [::measure::readRising $path 3 $minimumPoints frequency]
    set frequencies [::measure::column $rows 0]
    set levels {}
    foreach real [::measure::column $rows 1] imaginary [::measure::column $rows 2] \
            frequency $frequencies {
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude == 0} {
            ::measure::fail "$path: gain is zero at $frequency Hz"
        }
        lappend levels [expr {20.0 * log10($magnitude)}]
    }
    list openloop_dc_gain_db [lindex $levels 0] \
        openloop_peaking_db [::loop::peaking $levels]
}

if {[::measure::isMain]} {
    ::measure::run ::gain::measure {openloop.dat} "gain.tcl ?FILE?"
}
