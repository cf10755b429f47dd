# ----------------------------------------------------------------------------
# modelfit.test  the model's fit from block runs (tools/modelfit.tcl)
# ----------------------------------------------------------------------------
# Known answers are worked from the model's equations, tight enough that a
# factor of 2 or a wrong sign fails; refused inputs must raise an error.

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tools modelfit.tcl]

# relative tolerance
customMatch relative [list apply {{expected actual} {
    foreach e [lindex $expected 0] a $actual {
        if {$a eq "" || abs($a - $e) > [lindex $expected 1] * abs($e)} {return 0}
    }
    return 1
}}]

set pi $::modelfit::pi

# A(jw) = -A0/(1 + j w/wp) as re and im
proc gainAt {a0 gbw frequency} {
    set ratio [expr {2 * $::pi * $frequency * $a0 / $gbw}]
    set denominator [expr {1 + $ratio ** 2}]
    list [expr {-$a0 / $denominator}] [expr {$a0 * $ratio / $denominator}]
}

# figures
test modelfit-1.1 {figures: names and values, other lines skipped} -body {
    ::modelfit::figures "Doing analysis at TEMP = 27\ng_f = 3.3e-07\nlow_t = 5.1e-01 at= 5.2e-07\nc_f = 4.4E-14\n" run
} -result {g_f 3.3e-7 c_f 4.4e-14}
test modelfit-1.2 {figures: a name printed twice is refused} -body {
    ::modelfit::figures "g_f = 1e-6\ng_f = 2e-6\n" run
} -returnCodes error -match glob -result {*g_f printed twice*}
test modelfit-1.3 {figures: an empty value (a failed measure) is refused} -body {
    ::modelfit::figures "g_f = \n" run
} -returnCodes error -match glob -result {*not a number*}
test modelfit-1.4 {figures: nan is refused} -body {
    ::modelfit::figures "g_f = nan\n" run
} -returnCodes error -match glob -result {*not a finite number*}
test modelfit-1.5 {need: a missing figure is refused} -body {
    ::modelfit::need {g_f 1e-6} {g_f c_f} fb_block
} -returnCodes error -match glob -result {*no figure c_f*}

# the amplifier's gain and bandwidth
# A0 1000, GBW 2 pi 1 GHz, read at 1 kHz and 10 MHz
set gbw [expr {2 * $pi * 1e9}]
lassign [gainAt 1000 $gbw 1e3] lowRe lowIm
lassign [gainAt 1000 $gbw 1e7] highRe highIm
test modelfit-2.1 {pole: A0 and GBW of a single pole} -body {
    ::modelfit::pole $lowRe $lowIm 1e7 $highRe $highIm amp
} -match relative -result [list [list 1000 $gbw] 1e-9]
test modelfit-2.2 {pole: half the gain at 10 MHz halves the GBW} -body {
    lindex [::modelfit::pole $lowRe $lowIm 1e7 [expr {$highRe / 2}] [expr {$highIm / 2}] amp] 1
} -match relative -result [list [expr {$gbw / 2}] 1e-9]
test modelfit-2.3 {pole: a non-inverting gain is refused} -body {
    ::modelfit::pole [expr {-$lowRe}] $lowIm 1e7 $highRe $highIm amp
} -returnCodes error -match glob -result {*does not invert*}
test modelfit-2.4 {pole: a leading phase at the high frequency is refused} -body {
    ::modelfit::pole $lowRe $lowIm 1e7 $highRe [expr {-$highIm}] amp
} -returnCodes error -match glob -result {*does not lag*}
test modelfit-2.5 {amplifier: tau = A0/GBW, r as given} -body {
    ::modelfit::amplifier 1000 $gbw 985.0 amp
} -match relative -result [list [list [expr {1000 / $gbw}] 985.0] 1e-12]
test modelfit-2.6 {amplifier: a negative output resistance is refused} -body {
    ::modelfit::amplifier 1000 $gbw -985.0 amp
} -returnCodes error -match glob -result {*output resistance must be positive*}

# input noise: e^2 = 6.2e-18 + 1.8e-11/f
set white 6.2e-18
set flicker 1.8e-11
test modelfit-3.1 {noise: white and 1/f from two densities} -body {
    ::modelfit::noise 1e6 [expr {$white + $flicker / 1e6}] \
        1e7 [expr {$white + $flicker / 1e7}] pre
} -match relative -result [list [list $white $flicker] 1e-9]
test modelfit-3.2 {noise: a density that rises with frequency is refused} -body {
    ::modelfit::noise 1e6 1e-18 1e7 2e-18 pre
} -returnCodes error -match glob -result {*1/f coefficient*}
test modelfit-3.3 {noise: frequencies given the wrong way round are refused} -body {
    ::modelfit::noise 1e7 1e-17 1e6 2e-17 pre
} -returnCodes error -match glob -result {*out of order*}

# the holder: g0 -2 uS, tau 0.2 ms, read at 1 kHz
set g0 -2e-6
set tau 2e-4
set magnitude [expr {abs($g0) / sqrt(1 + (2 * $pi * 1e3 * $tau) ** 2)}]
test modelfit-4.1 {integrator: g0 with its sign, and tau} -body {
    ::modelfit::integrator $g0 1e3 $magnitude blh
} -match relative -result [list [list $g0 $tau] 1e-9]
test modelfit-4.2 {integrator: a flat transadmittance is refused} -body {
    ::modelfit::integrator $g0 1e3 [expr {abs($g0)}] blh
} -returnCodes error -match glob -result {*does not fall*}
test modelfit-4.3 {integrator: no DC transadmittance is refused} -body {
    ::modelfit::integrator 0 1e3 $magnitude blh
} -returnCodes error -match glob -result {*no transadmittance*}

# the feedback cell
set cell {vref_fb 0.65 g_f 3.3e-7 isat_p 8.9e-8 isat_n 8.0e-8 c_f 4.4e-14
    c_out 7.9e-14 c_inport 6.7e-14 in_f 1.05e-25}
test modelfit-5.1 {feedback: loads on both ports less C_f} -body {
    set fit [::modelfit::feedback $cell fb]
    list [dict get $fit c_fg] [dict get $fit c_fx]
} -match relative -result {{3.5e-14 2.3e-14} 1e-9}
test modelfit-5.2 {feedback: a negative g_f (wrong sign) is refused} -body {
    ::modelfit::feedback [dict replace $cell g_f -3.3e-7] fb
} -returnCodes error -match glob -result {*g_f must be positive*}
test modelfit-5.3 {feedback: a load on out under C_f is refused} -body {
    ::modelfit::feedback [dict replace $cell c_out 2e-14] fb
} -returnCodes error -match glob -result {*load on out less C_f*}
test modelfit-5.4 {feedback: a missing saturation figure is refused} -body {
    ::modelfit::feedback [dict remove $cell isat_n] fb
} -returnCodes error -match glob -result {*no figure isat_n*}

# the shaper: the amplifier's A0 and tau
lassign [gainAt 458 [expr {2 * $pi * 457e6}] 1e3] sLowRe sLowIm
lassign [gainAt 458 [expr {2 * $pi * 457e6}] 1e7] sHighRe sHighIm
set shaperFigures [dict create vref_sh 1.146 r1 17380 r2 240700 c2 3.22e-14 \
    a_re_lo $sLowRe a_im_lo $sLowIm a_re_hi $sHighRe a_im_hi $sHighIm \
    c_vg 2.8e-14 z_re_hi 3390]
test modelfit-5.5 {shaper: A0, tau and r of the amplifier} -body {
    set fit [::modelfit::shaper $shaperFigures sh]
    list [dict get $fit a0_sh] [dict get $fit tau_sh] [dict get $fit r_sh]
} -match relative -result [list [list 458 [expr {458 / (2 * $pi * 457e6)}] 3390] 1e-9]
test modelfit-5.6 {shaper: a negative R2 is refused} -body {
    ::modelfit::shaper [dict replace $shaperFigures r2 -240700] sh
} -returnCodes error -match glob -result {*R2 must be positive*}

# the model card wants all four ranges
test modelfit-6.1 {card: three ranges are refused} -body {
    set fit [::modelfit::feedback $cell fb]
    ::modelfit::card holvane 0 [list $fit $fit $fit] {} {} {} {}
} -returnCodes error -match glob -result {*four ranges*}

# error and worst
test modelfit-7.1 {errorPct: 3 % low} -body {
    ::modelfit::errorPct 97.0 100.0 hit
} -match relative -result {3.0 1e-12}
test modelfit-7.2 {errorPct: 3 % high, and negative-going peaks alike} -body {
    list [::modelfit::errorPct 103.0 100.0 hit] [::modelfit::errorPct -103.0 -100.0 hit]
} -match relative -result {{3.0 3.0} 1e-12}
test modelfit-7.3 {errorPct: a zero transistor figure is refused} -body {
    ::modelfit::errorPct 1.0 0 hit
} -returnCodes error -match glob -result {*zero*}
test modelfit-7.4 {worst: the larger, given first} -body {
    ::modelfit::worst {10 2.2 0 1.5}
} -result {10 2.2}
test modelfit-7.5 {worst: the larger, given last} -body {
    ::modelfit::worst {0 1.5 10 2.2}
} -result {10 2.2}
test modelfit-7.6 {worst: no pairs is refused} -body {
    ::modelfit::worst {}
} -returnCodes error -match glob -result {*pairs needed*}
test modelfit-7.7 {worst: an odd list is refused} -body {
    ::modelfit::worst {0 1.5 10}
} -returnCodes error -match glob -result {*pairs needed*}

cleanupTests
