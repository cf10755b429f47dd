# ----------------------------------------------------------------------------
# enc.tcl  equivalent noise charge from ngspice .noise output
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::enc {
    variable electronCharge 1.602176634e-19
    variable minimumPoints 10
}

# mean square output noise
# Trapezoid in ln f of density^2 * f: on a log grid the integrand is smooth
# in ln f (a one-pole spectrum is a bell), so the error at 20 points a decade
# is about 1e-6, against 0.1% for the plain trapezoid in f.
proc ::enc::integrate {frequencies densities} {
    set sum 0.0
    set previousFrequency [lindex $frequencies 0]
    set previousTerm [expr {[lindex $densities 0] ** 2 * $previousFrequency}]
    foreach frequency [lrange $frequencies 1 end] \
            density [lrange $densities 1 end] {
        set term [expr {$density ** 2 * $frequency}]
        set sum [expr {$sum + log($frequency / $previousFrequency)
                       * ($term + $previousTerm) / 2.0}]
        set previousFrequency $frequency
        set previousTerm $term
    }
    return $sum
}

# spectrum file to rms volts
proc ::enc::rmsNoise {path} {
    variable minimumPoints
    set rows [::measure::readRising $path 2 $minimumPoints frequency]
    set frequencies [::measure::column $rows 0]
    set densities [::measure::column $rows 1]
    foreach density $densities {
        if {$density < 0} {
            ::measure::fail "$path: negative noise density $density"
        }
    }
    expr {sqrt([integrate $frequencies $densities])}
}

# signal file to volts per electron
proc ::enc::voltsPerElectron {path} {
    variable electronCharge
    set rows [::measure::readTable $path 2]
    if {[llength $rows] != 1} {
        ::measure::fail "$path: expected one data line, found [llength $rows]"
    }
    lassign [lindex $rows 0] charge amplitude
    if {$charge <= 0} {
        ::measure::fail "$path: test charge must be positive, found $charge"
    }
    if {$amplitude == 0} {
        ::measure::fail "$path: pulse amplitude is zero"
    }
    expr {abs($amplitude) / ($charge / $electronCharge)}
}

proc ::enc::measure {spectrumPath signalPath} {
    set noise [rmsNoise $spectrumPath]
    set enc [expr {$noise / [voltsPerElectron $signalPath]}]
    list vnoise_uv [expr {$noise * 1e6}] enc_e $enc
}

if {[::measure::isMain]} {
    ::measure::run ::enc::measure {noise.dat signal.dat} \
        "enc.tcl ?SPECTRUM SIGNAL?"
}
