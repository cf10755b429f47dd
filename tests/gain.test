# ----------------------------------------------------------------------------
# gain.test  open-loop DC gain and peaking checks
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tools gain.tcl]
useScratch gain

# expected {value tolerance}, absolute
customMatch within [list apply {{expected actual} {
    expr {abs($actual - [lindex $expected 0]) <= [lindex $expected 1]}
}}]

# response from 1 kHz to 10 GHz, 50 points a decade; poles in Hz
# terms: {gain A0} {pole f} {pair f Q} {bump f Qzero Qpole}
proc writeResponse {name terms} {
    set text ""
    for {set step 0} {$step <= 350} {incr step} {
        set frequency [expr {1e3 * 10 ** ($step / 50.0)}]
        set real 1.0
        set imaginary 0.0
        foreach term $terms {
            lassign $term kind corner quality poleQuality
            set ratio [expr {$frequency / double($corner)}]
            if {$kind eq "bump"} {
                # times the zero pair, then divided by the pole pair below
                set zeroReal [expr {1 - $ratio * $ratio}]
                set zeroImaginary [expr {$ratio / $quality}]
                set newReal [expr {$real * $zeroReal - $imaginary * $zeroImaginary}]
                set imaginary [expr {$real * $zeroImaginary + $imaginary * $zeroReal}]
                set real $newReal
                set quality $poleQuality
                set kind pair
            }
            switch $kind {
                gain {set termReal $corner; set termImaginary 0.0}
                pole {set termReal 1.0; set termImaginary $ratio}
                pair {
                    set termReal [expr {1 - $ratio * $ratio}]
                    set termImaginary [expr {$ratio / $quality}]
                }
            }
            if {$kind eq "gain"} {
                set real [expr {$real * $termReal}]
                set imaginary [expr {$imaginary * $termReal}]
                continue
            }
            # divide by the term
            set norm [expr {$termReal ** 2 + $termImaginary ** 2}]
            set newReal [expr {($real * $termReal + $imaginary * $termImaginary) / $norm}]
            set imaginary [expr {($imaginary * $termReal - $real * $termImaginary) / $norm}]
            set real $newReal
        }
        append text [format "%.9e %.12e %.12e\n" $frequency $real $imaginary]
    }
    writeCase $name $text
}

proc figure {path name} {
    dict get [::gain::measure $path] $name
}

# known answers
# 10^4 over one pole: 80 dB, no rise anywhere
writeResponse onePole.dat {{gain 1e4} {pole 1e5}}
test gain-1.1 {one pole: dc gain} -body {
    figure [file join $scratch onePole.dat] openloop_dc_gain_db
} -match within -result {80.0 0.01}
test gain-1.2 {one pole: no peaking} -body {
    figure [file join $scratch onePole.dat] openloop_peaking_db
} -match within -result {0.0 1e-9}

# a bare pair of Q = 3 peaks at Q / sqrt(1 - 1/(4 Q^2)) = 3.0424, 9.664 dB
writeResponse pair.dat {{pair 1e7 3}}
test gain-2.1 {Q = 3 pair: analytic peaking} -body {
    figure [file join $scratch pair.dat] openloop_peaking_db
} -match within -result {9.664 0.05}

# a 20 dB gain must not read as 40 dB or as -20 dB
writeResponse tenfold.dat {{gain 10} {pair 1e7 3}}
test gain-2.2 {gain of ten: 20 dB, sign and factor} -body {
    figure [file join $scratch tenfold.dat] openloop_dc_gain_db
} -match within -result {20.0 0.01}

# two bumps on a flat response, each peaking at Qpole/Qzero: 8 (18.06 dB)
# and 4 (12.04 dB); the larger is reported whichever comes first
writeResponse largeFirst.dat {{bump 1e5 0.5 4} {bump 1e8 0.5 2}}
writeResponse largeSecond.dat {{bump 1e5 0.5 2} {bump 1e8 0.5 4}}
test gain-3.1 {larger bump first} -body {
    figure [file join $scratch largeFirst.dat] openloop_peaking_db
} -match within -result {18.06 0.1}
test gain-3.2 {larger bump second} -body {
    figure [file join $scratch largeSecond.dat] openloop_peaking_db
} -match within -result {18.06 0.1}

# the command line
test gain-4.1 {figures printed under their names} -body {
    lassign [runTool gain.tcl [file join $scratch onePole.dat]] status output
    list $status [regexp -all {openloop_(dc_gain|peaking)_db = } $output]
} -result {0 2}

# missing, empty or garbled input fails with no figure
set lines [split [string trim [read [open [file join $scratch onePole.dat]]]] \n]
writeCase twoColumns.dat [join [lmap line $lines {join [lrange $line 0 1]}] \n]
writeCase word.dat [join [lreplace $lines 3 3 "1e4 high 0"] \n]
writeCase nan.dat [join [lreplace $lines 3 3 "1e4 nan 0"] \n]
writeCase backwards.dat [join [lreverse $lines] \n]
writeCase zero.dat [join [lreplace $lines 3 3 "[lindex $lines 3 0] 0 0"] \n]
# paths are evaluated in the test, so a missing case file fails it
foreach {label path} {
    missing    {[file join $scratch absent.dat]}
    empty      {[caseFile gain_empty.dat]}
    twoColumns {[file join $scratch twoColumns.dat]}
    word       {[file join $scratch word.dat]}
    nan        {[file join $scratch nan.dat]}
    backwards  {[file join $scratch backwards.dat]}
    zero       {[file join $scratch zero.dat]}
} {
    test gain-9.$label "$label input fails" -body {
        lassign [runTool gain.tcl [subst $path]] status output errors
        list $status $output [string match error:* $errors]
    } -result {1 {} 1}
}

test gain-9.noDirectory {no file and no SIGNOFF_DIR fails} -body {
    lassign [runTool gain.tcl] status output errors
    list $status $output [string match error:* $errors]
} -result {1 {} 1}

cleanupTests
file delete -force $scratch
