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
test enc-1.1 {white: vrms = e*sqrt(f2-f1)} -body {
    figure [::enc::measure $white [caseFile enc_signal.dat]] vnoise_uv
} -match relative -result [list [expr {1e-8 * sqrt(1e9 - 1e3) * 1e6}] 0.01]
test enc-1.2 {white: ENC from amplitude and charge} -body {
    figure [::enc::measure $white [caseFile enc_signal.dat]] enc_e
} -match relative -result [list [expr {1e-8 * sqrt(1e9 - 1e3)
    / (0.1 / (4e-15 / $electronCharge))}] 0.01]
test enc-1.3 {white: hand value 78.95 electrons} -body {
    figure [::enc::measure $white [caseFile enc_signal.dat]] enc_e
} -match relative -result {78.947 0.001}
test enc-1.4 {positive amplitude: same ENC} -body {
    figure [::enc::measure $white [caseFile enc_positive_amplitude.dat]] enc_e
} -match relative -result {78.947 0.001}

# one-pole density
# e/sqrt(1+(f/fp)^2), e = 10 nV/rtHz, fp = 1 MHz, 1 Hz to 1 THz:
# vrms = e*sqrt(pi*fp/2) = 12.533 uV.
set onePole [writeSpectrum onePole.dat {1e-8 / sqrt(1 + ($frequency / 1e6) ** 2)} 1 1e12 20]
test enc-2.1 {one pole: vrms = e*sqrt(pi*fp/2)} -body {
    figure [::enc::measure $onePole [caseFile enc_signal.dat]] vnoise_uv
} -match relative -result [list [expr {1e-8 * sqrt($pi * 1e6 / 2) * 1e6}] 0.01]

# one pole over the usual sweep
# 1 kHz to 1 GHz at 20 points a decade against
# e*sqrt(fp*(atan(f2/fp) - atan(f1/fp))), to 0.1%.
set sweep [writeSpectrum sweep.dat {1e-8 / sqrt(1 + ($frequency / 1e6) ** 2)} 1e3 1e9 20]
test enc-2.2 {one pole, 20 points a decade: integration error below 0.1%} -body {
    figure [::enc::measure $sweep [caseFile enc_signal.dat]] vnoise_uv
} -match relative -result [list [expr {1e-8 * sqrt(1e6 * (atan(1e3) - atan(1e-3))) * 1e6}] \
    0.001]

# integrator alone
test enc-3.1 {integrate: 1/f density^2 gives ln(f2/f1)} -body {
    ::enc::integrate {1 10 100 1000} {1.0 0.31622776601683794 0.1 0.031622776601683794}
} -match relative -result [list [expr {log(1000)}] 1e-12]

# command line, defaults from SIGNOFF_DIR
test enc-4.1 {command line: figures on stdout} -body {
    file copy -force $white [file join $scratch noise.dat]
    file copy -force [caseFile enc_signal.dat] [file join $scratch signal.dat]
    set env(SIGNOFF_DIR) $scratch
    lassign [runTool enc.tcl] status output errors
    unset env(SIGNOFF_DIR)
    list $status $output $errors
} -match regexp -result {^0 \{vnoise_uv = 316\.[0-9]+\nenc_e = 78\.9[0-9]*\} \{\}$}
test enc-4.2 {command line: given paths} -body {
    runTool enc.tcl $white [caseFile enc_signal.dat]
} -match regexp -result {^0 \{vnoise_uv = 316\.[0-9]+\nenc_e = 78\.9[0-9]*\} \{\}$}

# refused input: exit 1, error on stderr, no figure
set lines [split [string trim [viewFile $white]] \n]
proc garble {name index replacement} {
    writeCase $name [join [lreplace $::lines $index $index $replacement] \n]
}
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
# arguments are evaluated in the test, so a missing case file fails it
foreach {name arguments} {
    missingSpectrum {[file join $scratch absent.dat] [caseFile enc_signal.dat]}
    missingSignal   {$white [file join $scratch absent.dat]}
    empty           {[caseFile enc_empty.dat] [caseFile enc_signal.dat]}
    comments        {[caseFile enc_comments.dat] [caseFile enc_signal.dat]}
    emptySignal     {$white [caseFile enc_empty.dat]}
    word            {[file join $scratch word.dat] [caseFile enc_signal.dat]}
    columns         {[file join $scratch columns.dat] [caseFile enc_signal.dat]}
    oneColumn       {[file join $scratch oneColumn.dat] [caseFile enc_signal.dat]}
    nan             {[file join $scratch nan.dat] [caseFile enc_signal.dat]}
    infinite        {[file join $scratch infinite.dat] [caseFile enc_signal.dat]}
    hexadecimal     {[file join $scratch hexadecimal.dat] [caseFile enc_signal.dat]}
    decreasing      {[file join $scratch decreasing.dat] [caseFile enc_signal.dat]}
    repeated        {[file join $scratch repeated.dat] [caseFile enc_signal.dat]}
    negative        {[file join $scratch negative.dat] [caseFile enc_signal.dat]}
    few             {[file join $scratch few.dat] [caseFile enc_signal.dat]}
    zeroAmplitude   {$white [caseFile enc_zero_amplitude.dat]}
    negativeCharge  {$white [caseFile enc_negative_charge.dat]}
    twoSignals      {$white [caseFile enc_two_signals.dat]}
    shortSignal     {$white [caseFile enc_short_signal.dat]}
    oneArgument     {$white}
    noSignoffDirectory {}
} {
    test enc-5.$name "refused: $name" -body {
        runTool enc.tcl {*}[eval list $arguments]
    } -match glob -result {1 {} {error: *}}
}

file delete -force $scratch
cleanupTests
