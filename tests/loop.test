# ----------------------------------------------------------------------------
# loop.test  phase margin, crossover and peaking checks
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tools loop.tcl]
useScratch loop

# expected {value tolerance}, absolute
customMatch within [list apply {{expected actual} {
    expr {abs($actual - [lindex $expected 0]) <= [lindex $expected 1]}
}}]

# analytic loop gain: magnitude, continuous phase in degrees
# terms: {gain A0} {pole f} {pair f Q} {notch f zeroQ poleQ}
proc model {frequency terms} {
    set magnitude 1.0
    set phase 0.0
    foreach term $terms {
        lassign $term kind corner quality poleQuality
        set ratio [expr {$frequency / double($corner)}]
        set real [expr {1 - $ratio * $ratio}]
        switch $kind {
            gain {
                set magnitude [expr {$magnitude * $corner}]
            }
            pole {
                set magnitude [expr {$magnitude / hypot(1, $ratio)}]
                set phase [expr {$phase - atan($ratio)}]
            }
            pair {
                set magnitude [expr {$magnitude / hypot($real, $ratio / $quality)}]
                set phase [expr {$phase - atan2($ratio / $quality, $real)}]
            }
            notch {
                set magnitude [expr {$magnitude * hypot($real, $ratio / $quality)
                                     / hypot($real, $ratio / $poleQuality)}]
                set phase [expr {$phase + atan2($ratio / $quality, $real)
                                 - atan2($ratio / $poleQuality, $real)}]
            }
        }
    }
    list $magnitude [expr {$phase * 180.0 / acos(-1.0)}]
}

# wrdata-style file of the model
proc writeLoop {name terms first last perDecade} {
    set count [expr {int(round(log10($last / $first) * $perDecade))}]
    set text "# analytic loop gain: $terms\n"
    for {set index 0} {$index <= $count} {incr index} {
        set frequency [expr {$first * 10 ** (double($index) / $perDecade)}]
        lassign [model $frequency $terms] magnitude phase
        set phase [expr {$phase * acos(-1.0) / 180.0}]
        append text [format " %.9e  %.9e  %.9e\n" $frequency \
            [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]]
    }
    writeCase $name $text
}

# worst margin by dense scan and bisection of the model
proc expectedMargin {terms first last} {
    set steps 20000
    set span [expr {log10($last / $first)}]
    set worst {Inf 0}
    set lowFrequency $first
    set lowAbove [expr {[lindex [model $first $terms] 0] >= 1}]
    for {set index 1} {$index <= $steps} {incr index} {
        set frequency [expr {$first * 10 ** ($span * $index / $steps)}]
        set above [expr {[lindex [model $frequency $terms] 0] >= 1}]
        if {$above != $lowAbove} {
            set low $lowFrequency
            set high $frequency
            for {set step 0} {$step < 60} {incr step} {
                set middle [expr {sqrt($low * $high)}]
                if {([lindex [model $middle $terms] 0] >= 1) == $lowAbove} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            set margin [expr {180.0 + [lindex [model $low $terms] 1]}]
            if {$margin < [lindex $worst 0]} {
                set worst [list $margin [expr {$low / 1e6}]]
            }
        }
        set lowFrequency $frequency
        set lowAbove $above
    }
    return $worst
}

proc figure {figures name} {
    dict get $figures $name
}

# one pole
# T = 1000/(1+jf/1kHz): |T| = 1 at 1 kHz*sqrt(1000^2-1) = 0.9999995 MHz,
# PM = 180 - atan(999.9995) = 90.057 deg
set path [writeLoop onePole.dat {{gain 1000} {pole 1e3}} 1 1e9 20]
test loop-1.1 {one pole: 90 deg margin} -body {
    figure [::loop::measure $path] pm_deg
} -match within -result {90.057 0.5}
test loop-1.2 {one pole: crossover A0*fp} -body {
    figure [::loop::measure $path] crossover_mhz
} -match within -result {1.0 0.01}
test loop-1.3 {one pole: dc gain 60 dB} -body {
    figure [::loop::measure $path] dc_gain_db
} -match within -result {60.0 0.001}
test loop-1.4 {one pole: no peaking} -body {
    figure [::loop::measure $path] peaking_db
} -result 0.0

# two poles
# T = 1000/((1+jf/1kHz)(1+jf/2MHz)): fc solved by bisection,
# PM = 180 - atan(fc/p1) - atan(fc/p2)
set terms {{gain 1000} {pole 1e3} {pole 2e6}}
set path [writeLoop twoPole.dat $terms 1 1e10 20]
lassign [expectedMargin $terms 1 1e10] margin crossover
test loop-2.1 {two poles: margin from the solved crossover} -body {
    figure [::loop::measure $path] pm_deg
} -match within -result [list $margin 0.5]
test loop-2.2 {two poles: crossover} -body {
    figure [::loop::measure $path] crossover_mhz
} -match within -result [list $crossover [expr {0.01 * $crossover}]]
test loop-2.3 {two poles: margin between 45 and 90 deg} -body {
    expr {$margin > 45 && $margin < 90}
} -result 1

# three poles, lag past 180 deg before crossover
# T = 1000/(1+jf/1MHz)^3: 1+x^2 = 100 at crossover, x = sqrt(99),
# PM = 180 - 3*atan(sqrt(99)) = -72.78 deg
set path [writeLoop threePole.dat {{gain 1000} {pole 1e6} {pole 1e6} {pole 1e6}} \
    1e3 1e10 20]
test loop-3.1 {three poles: negative margin} -body {
    figure [::loop::measure $path] pm_deg
} -match within -result [list [expr {180 - 3 * atan(sqrt(99)) * 180 / acos(-1)}] 0.5]
test loop-3.2 {three poles: crossover at sqrt(99) MHz} -body {
    figure [::loop::measure $path] crossover_mhz
} -match within -result [list [expr {sqrt(99)}] 0.05]

# resonance bump, Q = 3 pair above a dominant pole
# With p1 far below the pair, |T|^2 ~ 1/D with D(u) = u((1-u)^2 + u/Q^2),
# u = (f/fn)^2; dD/du = 3u^2 - 2(2-1/Q^2)u + 1 = 0 gives the dip and the
# peak, so peaking = 10 log10(D(dip)/D(peak)) = 2.154 dB for Q = 3.
set quality 3.0
set linear [expr {2 - 1 / $quality ** 2}]
set discriminant [expr {sqrt($linear ** 2 - 3)}]
set dip [expr {($linear - $discriminant) / 3}]
set peak [expr {($linear + $discriminant) / 3}]
set bump [expr {10 * log10(($dip * ((1 - $dip) ** 2 + $dip / $quality ** 2))
                           / ($peak * ((1 - $peak) ** 2 + $peak / $quality ** 2)))}]
set path [writeLoop bump.dat [list {gain 1e5} {pole 100} [list pair 1.234e6 $quality]] \
    1 1e10 50]
test loop-4.1 {bump: analytic peaking} -body {
    figure [::loop::measure $path] peaking_db
} -match within -result [list $bump 0.5]
test loop-4.2 {bump: analytic value near 2.15 dB} -body {
    format %.2f $bump
} -result 2.15

# dip below 1 and back: worse margin at the first crossing
# The notch brings |T| to 0.5 near 100 kHz: crossings near 92 kHz (lag of the
# notch, about 37 deg), 110 kHz and 0.98 MHz (about 101 deg).
set terms {{gain 1e4} {pole 100} {notch 1e5 10 0.5}}
set path [writeLoop notchFirst.dat $terms 1 1e10 100]
lassign [expectedMargin $terms 1 1e10] margin crossover
test loop-5.1 {notch, worst first: crossover} -body {
    figure [::loop::measure $path] crossover_mhz
} -match within -result [list $crossover [expr {0.01 * $crossover}]]
test loop-5.2 {notch, worst first: margin} -body {
    figure [::loop::measure $path] pm_deg
} -match within -result [list $margin 0.5]
test loop-5.3 {notch, worst first: worst is below 0.1 MHz} -body {
    expr {$crossover < 0.1}
} -result 1

# dip below 1 and back: worse margin at the last crossing
# A shallow notch (about 68 deg at 98.5 kHz) and two poles at 1.5 MHz
# (about 42 deg at 0.78 MHz).
set terms {{gain 1e4} {pole 100} {notch 1e5 10 0.95} {pole 1.5e6} {pole 1.5e6}}
set path [writeLoop notchLast.dat $terms 1 1e10 100]
lassign [expectedMargin $terms 1 1e10] margin crossover
test loop-6.1 {notch, worst last: crossover} -body {
    figure [::loop::measure $path] crossover_mhz
} -match within -result [list $crossover [expr {0.01 * $crossover}]]
test loop-6.2 {notch, worst last: margin} -body {
    figure [::loop::measure $path] pm_deg
} -match within -result [list $margin 0.5]
test loop-6.3 {notch, worst last: worst is above 0.5 MHz} -body {
    expr {$crossover > 0.5}
} -result 1
test loop-6.4 {notch, worst last: three crossings} -body {
    set rows [::measure::readTable $path 3]
    set frequencies [::measure::column $rows 0]
    set reals [::measure::column $rows 1]
    set imaginaries [::measure::column $rows 2]
    set magnitudes [lmap real $reals imaginary $imaginaries {expr {hypot($real, $imaginary)}}]
    expr {[llength [::loop::crossings $frequencies $magnitudes \
        [::loop::unwrap $reals $imaginaries]]] / 2}
} -result 3

# unwrapping
test loop-7.1 {unwrap: lag past 180 deg stays negative} -body {
    lindex [::loop::unwrap {1 0 -1 0 1} {0 -1 -0.01 1 0}] end
} -match within -result {-360 1e-9}
test loop-7.2 {unwrap: first point in (-180, 180]} -body {
    ::loop::unwrap {-1} {-0.0}
} -result 180.0

# command line, defaults from SIGNOFF_DIR
test loop-8.1 {command line: figures on stdout} -body {
    file copy -force [file join $scratch onePole.dat] [file join $scratch loop.dat]
    set env(SIGNOFF_DIR) $scratch
    lassign [runTool loop.tcl] status output errors
    unset env(SIGNOFF_DIR)
    list $status [regexp -all -line {^[a-z_]+ = [-+0-9.e]+$} $output] \
        [regexp -all -inline -line {^[a-z_]+} $output] $errors
} -result {0 4 {pm_deg crossover_mhz dc_gain_db peaking_db} {}}

# refused input: exit 1, error on stderr, no figure
set good [file join $scratch onePole.dat]
set lines [split [string trim [viewFile $good]] \n]
writeCase word.dat [join [lreplace $lines 5 5 " 1e3 1.0 abc"] \n]
writeCase columns.dat [join [lreplace $lines 5 5 "[lindex $lines 5] 1.0"] \n]
writeCase twoColumns.dat [join [lreplace $lines 5 5 " 1e3 1.0"] \n]
writeCase nan.dat [join [lreplace $lines 5 5 " 1e3 nan 0.1"] \n]
writeCase infinite.dat [join [lreplace $lines 5 5 " 1e3 -inf 0.1"] \n]
writeCase decreasing.dat [join [lreplace $lines 5 6 [lindex $lines 6] [lindex $lines 5]] \n]
writeCase few.dat [join [lrange $lines 1 9] \n]
writeLoop wrongSign.dat {{gain -1000} {pole 1e3}} 1 1e9 20
writeLoop noCrossing.dat {{gain 0.5} {pole 1e3}} 1 1e9 20
writeLoop alwaysAbove.dat {{gain 1e6} {pole 1e3}} 1 1e6 20
# arguments are evaluated in the test, so a missing case file fails it
foreach {name arguments} {
    missing            {[file join $scratch absent.dat]}
    empty              {[caseFile loop_empty.dat]}
    comments           {[caseFile loop_comments.dat]}
    word               {[file join $scratch word.dat]}
    columns            {[file join $scratch columns.dat]}
    twoColumns         {[file join $scratch twoColumns.dat]}
    nan                {[file join $scratch nan.dat]}
    infinite           {[file join $scratch infinite.dat]}
    decreasing         {[file join $scratch decreasing.dat]}
    few                {[file join $scratch few.dat]}
    wrongSign          {[file join $scratch wrongSign.dat]}
    noCrossing         {[file join $scratch noCrossing.dat]}
    alwaysAbove        {[file join $scratch alwaysAbove.dat]}
    directory          {$scratch}
    twoArguments       {$good $good}
    noSignoffDirectory {}
} {
    test loop-9.$name "refused: $name" -body {
        runTool loop.tcl {*}[eval list $arguments]
    } -match glob -result {1 {} {error: *}}
}
test loop-9.wrongSignMessage {wrong sign is named} -body {
    lindex [runTool loop.tcl [file join $scratch wrongSign.dat]] 2
} -match glob -result {error: *wrong sign*}

file delete -force $scratch
cleanupTests
