# ----------------------------------------------------------------------------
# inl.tcl  integral nonlinearity of charge-to-amplitude transfer
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::inl {
    variable minimumPoints 3
}

# least-squares line, returns offset slope
proc ::inl::fit {charges amplitudes} {
    set count [llength $charges]
    set chargeMean [expr {[tcl::mathop::+ {*}$charges] / double($count)}]
    set amplitudeMean [expr {[tcl::mathop::+ {*}$amplitudes] / double($count)}]
    set spread 0.0
    set covariance 0.0
    foreach charge $charges amplitude $amplitudes {
        set spread [expr {$spread + ($charge - $chargeMean) ** 2}]
        set covariance [expr {$covariance
            + ($charge - $chargeMean) * ($amplitude - $amplitudeMean)}]
    }
    if {$spread == 0} {
        ::measure::fail "degenerate fit: all charges equal"
    }
    set slope [expr {$covariance / $spread}]
    list [expr {$amplitudeMean - $slope * $chargeMean}] $slope
}

# figures from charges in fC, amplitudes in mV
proc ::inl::nonlinearity {charges amplitudes} {
    lassign [fit $charges $amplitudes] offset slope
    set fullScale [expr {$offset + $slope * [lindex $charges end]}]
    if {$fullScale <= 0} {
        ::measure::fail "degenerate fit: fitted full-scale output $fullScale mV\
            is not positive"
    }
    set worst -1.0
    foreach charge $charges amplitude $amplitudes {
        set residual [expr {abs($amplitude - $offset - $slope * $charge)}]
        if {$residual > $worst} {
            set worst $residual
            set worstCharge $charge
        }
    }
    list inl_pct [expr {$worst / $fullScale * 100.0}] \
        gain_fit_mv_fc $slope offset_fit_mv $offset inl_worst_fc $worstCharge
}

# one sign for the whole set
proc ::inl::orient {amplitudes path} {
    set positive 0
    set negative 0
    foreach amplitude $amplitudes {
        if {$amplitude > 0} {incr positive}
        if {$amplitude < 0} {incr negative}
    }
    if {$positive && $negative} {
        ::measure::fail "$path: amplitudes of mixed sign\
            ($positive positive, $negative negative)"
    }
    if {$negative} {
        return [lmap amplitude $amplitudes {expr {-$amplitude}}]
    }
    return $amplitudes
}

proc ::inl::measure {path} {
    variable minimumPoints
    set rows [::measure::readRising $path 2 $minimumPoints charge]
    set charges [::measure::column $rows 0]
    set amplitudes [orient [::measure::column $rows 1] $path]
    # coulombs to fC, volts to mV
    nonlinearity [lmap charge $charges {expr {$charge * 1e15}}] \
        [lmap amplitude $amplitudes {expr {$amplitude * 1e3}}]
}

if {[::measure::isMain]} {
    ::measure::run ::inl::measure {linearity.dat} "inl.tcl ?FILE?"
}
