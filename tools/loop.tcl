# ----------------------------------------------------------------------------
# loop.tcl  phase margin and peaking from loop gain
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::loop {
    variable minimumPoints 10
    variable degree [expr {180.0 / acos(-1.0)}]
}

# phase in degrees, continuous from the first point
proc ::loop::unwrap {reals imaginaries} {
    variable degree
    set phases {}
    foreach real $reals imaginary $imaginaries {
        set raw [expr {atan2($imaginary, $real) * $degree}]
        # first point in (-180, 180]
        if {$raw == -180.0} {set raw 180.0}
        if {![llength $phases]} {
            lappend phases $raw
        } else {
            set step [expr {$raw - $previousRaw}]
            set step [expr {$step - 360.0 * ceil(($step - 180.0) / 360.0)}]
            lappend phases [expr {[lindex $phases end] + $step}]
        }
        set previousRaw $raw
    }
    return $phases
}

# every unity crossing as frequency phase pairs
proc ::loop::crossings {frequencies magnitudes phases} {
    set found {}
    for {set index 0} {$index < [llength $frequencies] - 1} {incr index} {
        set next [expr {$index + 1}]
        set lowLevel [expr {log10([lindex $magnitudes $index])}]
        set highLevel [expr {log10([lindex $magnitudes $next])}]
        # a touch of 1 from above is no crossing
        if {($lowLevel >= 0) == ($highLevel >= 0)} continue
        set fraction [expr {$lowLevel / ($lowLevel - $highLevel)}]
        set lowFrequency [expr {log10([lindex $frequencies $index])}]
        set highFrequency [expr {log10([lindex $frequencies $next])}]
        set lowPhase [lindex $phases $index]
        set highPhase [lindex $phases $next]
        lappend found \
            [expr {10 ** ($lowFrequency + $fraction * ($highFrequency - $lowFrequency))}] \
            [expr {$lowPhase + $fraction * ($highPhase - $lowPhase)}]
    }
    return $found
}

# largest rise above the running minimum, dB
proc ::loop::peaking {levels} {
    set minimum [lindex $levels 0]
    set rise 0.0
    foreach level $levels {
        if {$level < $minimum} {set minimum $level}
        if {$level - $minimum > $rise} {set rise [expr {$level - $minimum}]}
    }
    return $rise
}

proc ::loop::analyse {frequencies reals imaginaries} {
    set magnitudes [lmap real $reals imaginary $imaginaries {
        expr {hypot($real, $imaginary)}
    }]
    foreach magnitude $magnitudes frequency $frequencies {
        if {$magnitude == 0} {
            ::measure::fail "loop gain is zero at $frequency Hz"
        }
    }
    set phases [unwrap $reals $imaginaries]
    set firstPhase [lindex $phases 0]
    if {abs($firstPhase) > 90} {
        ::measure::fail "loop has the wrong sign: phase [format %.1f $firstPhase]\
            deg at [lindex $frequencies 0] Hz, expected near 0"
    }
    set found [crossings $frequencies $magnitudes $phases]
    if {![llength $found]} {
        ::measure::fail "loop gain never crosses 1"
    }
    # worst margin of all crossings
    set margin Inf
    foreach {frequency phase} $found {
        if {180.0 + $phase < $margin} {
            set margin [expr {180.0 + $phase}]
            set crossover $frequency
        }
    }
    set levels [lmap magnitude $magnitudes {expr {20.0 * log10($magnitude)}}]
    list pm_deg $margin crossover_mhz [expr {$crossover / 1e6}] \
        dc_gain_db [lindex $levels 0] peaking_db [peaking $levels]
}

proc ::loop::measure {path} {
    variable minimumPoints
    set rows [::measure::readRising $path 3 $minimumPoints frequency]
    set frequencies [::measure::column $rows 0]
    if {[catch {
        analyse $frequencies [::measure::column $rows 1] [::measure::column $rows 2]
    } result]} {
        ::measure::fail "$path: $result"
    }
    return $result
}

if {[::measure::isMain]} {
    ::measure::run ::loop::measure {loop.dat} "loop.tcl ?FILE?"
}
