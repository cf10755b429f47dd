# ----------------------------------------------------------------------------
# inl.test  straight-line fit and nonlinearity checks
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tools inl.tcl]
useScratch inl

# expected {value tolerance}, absolute
customMatch within [list apply {{expected actual} {
    expr {abs($actual - [lindex $expected 0]) <= [lindex $expected 1]}
}}]

# hits at 1, 2, ... fC on 10 mV/fC plus offset, bumps in mV by charge
proc writeHits {name count offset bumps {sign 1}} {
    set text "# charge C, amplitude V\n"
    for {set charge 1} {$charge <= $count} {incr charge} {
        set millivolts [expr {$offset + 10.0 * $charge}]
        if {[dict exists $bumps $charge]} {
            set millivolts [expr {$millivolts + [dict get $bumps $charge]}]
        }
        append text [format "%.6e %.12e\n" [expr {$charge * 1e-15}] \
            [expr {$sign * $millivolts * 1e-3}]]
    }
    writeCase $name $text
}

proc figure {path name} {
    dict get [::inl::measure $path] $name
}

# exact line
# 0.5 mV + 10 mV/fC from 1 to 6 fC: no residual.
set line [writeHits line.dat 6 0.5 {}]
test inl-1.1 {exact line: zero nonlinearity} -body {
    figure $line inl_pct
} -match within -result {0 1e-9}
test inl-1.2 {exact line: gain} -body {
    figure $line gain_fit_mv_fc
} -match within -result {10 1e-9}
test inl-1.3 {exact line: offset} -body {
    figure $line offset_fit_mv
} -match within -result {0.5 1e-9}

# one bump in the middle
# 10 mV/fC at 1..5 fC, +1 mV at 3 fC. The bump alone fits as the mean
# 0.2 mV with slope sum((q-3)*d)/10 = 0, so the residuals are 0.8 mV at
# 3 fC and -0.2 elsewhere; full scale 50 + 0.2 = 50.2 mV;
# INL = 0.8/50.2 = 1.593625%.
set middle [writeHits middle.dat 5 0 {3 1.0}]
test inl-2.1 {middle bump: hand value} -body {
    figure $middle inl_pct
} -match within -result {1.593625 1e-6}
test inl-2.2 {middle bump: worst charge} -body {
    figure $middle inl_worst_fc
} -match within -result {3 1e-9}
test inl-2.3 {middle bump: fitted offset 0.2 mV} -body {
    figure $middle offset_fit_mv
} -match within -result {0.2 1e-9}
test inl-2.4 {negative-going amplitudes: same figures} -body {
    ::inl::measure [writeHits falling.dat 5 0 {3 1.0} -1]
} -result [::inl::measure $middle]

# worst residual at either end, either sign
# 10 mV/fC at 1..6 fC, bump d of 1 mV at one end. The bump fits as mean 1/6
# with slope -(2.5)/17.5 = -1/7 (low end) or +1/7 (high end): residual
# 1 - (1/6 + 2.5/7) = 10/21 mV at the bump, 8/21 at its neighbour. Full
# scale 60 + fit at 6 fC:
#   +1 mV at 1 fC: 60 - 4/21,  INL = 10/1256 = 0.796178%
#   +1 mV at 6 fC: 60 + 11/21, INL = 10/1271 = 0.786782%
#   -1 mV at 1 fC: 60 + 4/21,  INL = 10/1264 = 0.791139%
#   -1 mV at 6 fC: 60 - 11/21, INL = 10/1249 = 0.800641%
foreach {name bump worstCharge denominator} {
    lowPositive  {1 1.0}  1 1256
    highPositive {6 1.0}  6 1271
    lowNegative  {1 -1.0} 1 1264
    highNegative {6 -1.0} 6 1249
} {
    set path [writeHits $name.dat 6 0 $bump]
    test inl-3.$name "$name: nonlinearity" -body {
        figure $path inl_pct
    } -match within -result [list [expr {1000.0 / $denominator}] 1e-6]
    test inl-3.$name.charge "$name: worst charge" -body {
        figure $path inl_worst_fc
    } -match within -result [list $worstCharge 1e-9]
}

# command line, defaults from SIGNOFF_DIR
test inl-4.1 {command line: figures on stdout} -body {
    file copy -force $middle [file join $scratch linearity.dat]
    set env(SIGNOFF_DIR) $scratch
    lassign [runTool inl.tcl] status output errors
    unset env(SIGNOFF_DIR)
    list $status $output $errors
} -result {0 {inl_pct = 1.59363
gain_fit_mv_fc = 10
offset_fit_mv = 0.2
inl_worst_fc = 3} {}}

# refused input: exit 1, error on stderr, no figure
set lines [split [string trim [viewFile $line]] \n]
proc garble {name index replacement} {
    writeCase $name [join [lreplace $::lines $index $index $replacement] \n]
}
garble word.dat 3 "3e-15 abc"
garble columns.dat 3 "3e-15 0.03 0.03"
garble oneColumn.dat 3 "3e-15"
garble nan.dat 3 "3e-15 NaN"
garble infinite.dat 3 "3e-15 Inf"
garble decreasing.dat 3 "1.5e-15 0.03"
garble repeated.dat 3 [lindex $lines 2]
garble mixedSign.dat 3 "3e-15 -0.03"
# arguments are evaluated in the test, so a missing case file fails it
foreach {name arguments} {
    missing            {[file join $scratch absent.dat]}
    empty              {[caseFile inl_empty.dat]}
    comments           {[caseFile inl_comments.dat]}
    word               {[file join $scratch word.dat]}
    columns            {[file join $scratch columns.dat]}
    oneColumn          {[file join $scratch oneColumn.dat]}
    nan                {[file join $scratch nan.dat]}
    infinite           {[file join $scratch infinite.dat]}
    decreasing         {[file join $scratch decreasing.dat]}
    repeated           {[file join $scratch repeated.dat]}
    mixedSign          {[file join $scratch mixedSign.dat]}
    negativeCharge     {[caseFile inl_negative_charge.dat]}
    few                {[caseFile inl_few.dat]}
    flat               {[caseFile inl_flat.dat]}
    twoArguments       {$line $line}
    noSignoffDirectory {}
} {
    test inl-5.$name "refused: $name" -body {
        runTool inl.tcl {*}[eval list $arguments]
    } -match glob -result {1 {} {error: *}}
}

file delete -force $scratch
cleanupTests
