# ----------------------------------------------------------------------------
# enc.test  noise integration and equivalent noise charge checks
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tools enc.tcl]
useScratch enc

# expected {value tolerance}, relative
customMatch relative [list apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance * abs($value)}
}}]

# wrdata-style spectrum of a density expression in $frequency
proc writeSpectrum {name density first last perDecade} {
    set count [expr {int(round(log10($last / $first) * $perDecade))}]
    set text "# analytic noise density: $density\n"
    for {set index 0} {$index <= $count} {incr index} {
        set frequency [expr {$first * 10 ** (double($index) / $perDecade)}]
        append text [format " %.8e  %.8e \n" $frequency [expr $density]]
    }
    writeCase $name $text
}

proc figure {figures name} {
    dict get $figures $name
}

set pi [expr {acos(-1.0)}]
set electronCharge 1.602176634e-19

# white density
# 10 nV/rtHz from 1 kHz to 1 GHz: vrms = 1e-8*sqrt(1e9-1e3) = 316.2273 uV.
# 4 fC is 24965.4 electrons; 100 mV for them is 4.00555 uV per electron,
# so ENC = 316.2273/4.00555 = 78.947 electrons.
set white [writeSpectrum white.dat {1e-8} 1e3 1e9 20]
set signal [writeCase signal.dat "# charge C, amplitude V\n4e-15 -0.1\n"]
test enc-1.1 {white: vrms = e*sqrt(f2-f1)} -body {
    figure [::enc::measure $white $signal] vnoise_uv
} -match relative -result [list [expr {1e-8 * sqrt(1e9 - 1e3) * 1e6}] 0.01]
test enc-1.2 {white: ENC from amplitude and charge} -body {
    figure [::enc::measure $white $signal] enc_e
} -match relative -result [list [expr {1e-8 * sqrt(1e9 - 1e3)
    / (0.1 / (4e-15 / $electronCharge))}] 0.01]
test enc-1.3 {white: hand value 78.95 electrons} -body {
    figure [::enc::measure $white $signal] enc_e
} -match relative -result {78.947 0.001}
test enc-1.4 {positive amplitude: same ENC} -body {
    figure [::enc::measure $white [writeCase positive.dat "4e-15 0.1\n"]] enc_e
} -match relative -result {78.947 0.001}

# one-pole density
# e/sqrt(1+(f/fp)^2), e = 10 nV/rtHz, fp = 1 MHz, 1 Hz to 1 THz:
# vrms = e*sqrt(pi*fp/2) = 12.533 uV.
set onePole [writeSpectrum onePole.dat {1e-8 / sqrt(1 + ($frequency / 1e6) ** 2)} 1 1e12 20]
test enc-2.1 {one pole: vrms = e*sqrt(pi*fp/2)} -body {
    figure [::enc::measure $onePole $signal] vnoise_uv
} -match relative -result [list [expr {1e-8 * sqrt($pi * 1e6 / 2) * 1e6}] 0.01]

# one pole over the usual sweep
# 1 kHz to 1 GHz at 20 points a decade against
# e*sqrt(fp*(atan(f2/fp) - atan(f1/fp))), to 0.1%.
set sweep [writeSpectrum sweep.dat {1e-8 / sqrt(1 + ($frequency / 1e6) ** 2)} 1e3 1e9 20]
test enc-2.2 {one pole, 20 points a decade: integration error below 0.1%} -body {
    figure [::enc::measure $sweep $signal] vnoise_uv
} -match relative -result [list [expr {1e-8 * sqrt(1e6 * (atan(1e3) - atan(1e-3))) * 1e6}] \
    0.001]

# integrator alone
test enc-3.1 {integrate: 1/f density^2 gives ln(f2/f1)} -body {
    ::enc::integrate {1 10 100 1000} {1.0 0.31622776601683794 0.1 0.031622776601683794}
} -match relative -result [list [expr {log(1000)}] 1e-12]

# command line, defaults from SIGNOFF_DIR
test enc-4.1 {command line: figures on stdout} -body {
    file copy -force $white [file join $scratch noise.dat]
    set env(SIGNOFF_DIR) $scratch
    lassign [runTool enc.tcl] status output errors
    unset env(SIGNOFF_DIR)
    list $status $output $errors
} -match regexp -result {^0 \{vnoise_uv = 316\.[0-9]+\nenc_e = 78\.9[0-9]*\} \{\}$}
test enc-4.2 {command line: given paths} -body {
    runTool enc.tcl $white $signal
} -match regexp -result {^0 \{vnoise_uv = 316\.[0-9]+\nenc_e = 78\.9[0-9]*\} \{\}$}

# refused input: exit 1, error on stderr, no figure
set lines [split [string trim [viewFile $white]] \n]
proc garble {name index replacement} {
    writeCase $name [join [lreplace $::lines $index $index $replacement] \n]
}
writeCase empty.dat ""
writeCase comments.dat "# only a comment\n\n"
garble word.dat 5 " 1.2e3 abc"
garble columns.dat 5 " 1.2e3 1e-8 1e-8"
garble oneColumn.dat 5 " 1.2e3"
garble nan.dat 5 " 1.2e3 nan"
garble infinite.dat 5 " 1.2e3 inf"
garble hexadecimal.dat 5 " 0x10 1e-8"
garble decreasing.dat 5 " 1e2 1e-8"
garble repeated.dat 5 [lindex $lines 4]
garble negative.dat 5 " 1.2e3 -1e-8"
writeCase few.dat [join [lrange $lines 1 9] \n]
writeCase zeroAmplitude.dat "4e-15 0\n"
writeCase negativeCharge.dat "-4e-15 -0.1\n"
writeCase twoSignals.dat "4e-15 -0.1\n8e-15 -0.2\n"
writeCase shortSignal.dat "4e-15\n"
foreach {name arguments} [list \
    missingSpectrum [list [file join $scratch absent.dat] $signal] \
    missingSignal [list $white [file join $scratch absent.dat]] \
    empty [list [file join $scratch empty.dat] $signal] \
    comments [list [file join $scratch comments.dat] $signal] \
    emptySignal [list $white [file join $scratch empty.dat]] \
    word [list [file join $scratch word.dat] $signal] \
    columns [list [file join $scratch columns.dat] $signal] \
    oneColumn [list [file join $scratch oneColumn.dat] $signal] \
    nan [list [file join $scratch nan.dat] $signal] \
    infinite [list [file join $scratch infinite.dat] $signal] \
    hexadecimal [list [file join $scratch hexadecimal.dat] $signal] \
    decreasing [list [file join $scratch decreasing.dat] $signal] \
    repeated [list [file join $scratch repeated.dat] $signal] \
    negative [list [file join $scratch negative.dat] $signal] \
    few [list [file join $scratch few.dat] $signal] \
    zeroAmplitude [list $white [file join $scratch zeroAmplitude.dat]] \
    negativeCharge [list $white [file join $scratch negativeCharge.dat]] \
    twoSignals [list $white [file join $scratch twoSignals.dat]] \
    shortSignal [list $white [file join $scratch shortSignal.dat]] \
    oneArgument [list $white] \
    noSignoffDirectory {} \
] {
    test enc-5.$name "refused: $name" -body {
        runTool enc.tcl {*}$arguments
    } -match glob -result {1 {} {error: *}}
}

file delete -force $scratch
cleanupTests
