# ----------------------------------------------------------------------------
# budget.test  noise budget by contributor
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tools budget.tcl]
useScratch budget

# expected {value tolerance}, relative
customMatch relative [list apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance * abs($value)}
}}]

proc figure {figures name} {
    dict get $figures $name
}

# 4 fC give 100 mV in enc_signal.dat: 4.00554 uV an electron.
# budget_known.txt: total 5 V; input device 3 V, of which 1.8 V flicker,
# so 2.4 V white; load 4 V.
set perElectron [expr {0.1 / (4e-15 / 1.602176634e-19)}]

# known answers
foreach {name volts} {total 5.0 input_white 2.4 input_flicker 1.8 load 4.0} {
    test budget-1.$name "known: $name is $volts V at the output" -body {
        figure [::budget::measure [caseFile budget_known.txt] \
            [caseFile enc_signal.dat]] budget_${name}_e
    } -match relative -result [list [expr {$volts / $perElectron}] 0.001]
}
foreach {name share} {input_white 23.04 input_flicker 12.96 load 64.0 boosters 0.0} {
    test budget-2.$name "known: $name has $share % of the power" -body {
        expr {round(100 * [figure [::budget::measure \
            [caseFile budget_known.txt] [caseFile enc_signal.dat]] \
            budget_${name}_pct]) / 100.0}
    } -result $share
}

# the same records in another order give the same groups
test budget-3.1 {order: load first} -body {
    expr {[::budget::measure [caseFile budget_reordered.txt] \
        [caseFile enc_signal.dat]] eq [::budget::measure \
        [caseFile budget_known.txt] [caseFile enc_signal.dat]]}
} -result 1

# resistors and the leakage diode
test budget-4.1 {resistor: R2 is a shaper resistor} -body {
    figure [::budget::measure [caseFile budget_resistor_diode.txt] \
        [caseFile enc_signal.dat]] budget_shaper_r_e
} -match relative -result [list [expr {12.0 / $perElectron}] 0.001]
test budget-4.2 {diode: silent leakage gives zero} -body {
    figure [::budget::measure [caseFile budget_resistor_diode.txt] \
        [caseFile enc_signal.dat]] budget_leakage_e
} -result 0.0

# the feedback cell's degenerating resistor and split tails, each named
# apart from the rest of the cell; the resistor's body and heads add up,
# and the main cell's, inside the kit's wrapper (x0), counts with them
test budget-4.3 {feedback: Rdeg and its switched branches of every cell are one group} -body {
    figure [::budget::measure [caseFile budget_feedback.txt] \
        [caseFile enc_signal.dat]] budget_feedback_rdeg_e
} -match relative -result [list [expr {sqrt(209.0) / $perElectron}] 0.001]
test budget-4.4 {feedback: both tails in one group} -body {
    figure [::budget::measure [caseFile budget_feedback.txt] \
        [caseFile enc_signal.dat]] budget_feedback_tails_e
} -match relative -result [list [expr {10.0 / $perElectron}] 0.001]
test budget-4.5 {feedback: the mirror stays in the cell's group} -body {
    figure [::budget::measure [caseFile budget_feedback.txt] \
        [caseFile enc_signal.dat]] budget_feedback_e
} -match relative -result [list [expr {1.0 / $perElectron}] 0.001]

# the command line
test budget-5.1 {command line: figures on stdout} -body {
    lassign [runTool budget.tcl [caseFile budget_known.txt] \
        [caseFile enc_signal.dat]] status output errors
    list $status [regexp {budget_total_e = 1\.248[0-9]*e\+06} $output] $errors
} -result {0 1 {}}

# refused inputs
foreach {name arguments} {
    open_sum      {[caseFile budget_open_sum.txt] [caseFile enc_signal.dat]}
    garbled       {[caseFile budget_garbled.txt] [caseFile enc_signal.dat]}
    no_input      {[caseFile budget_no_input.txt] [caseFile enc_signal.dat]}
    no_total      {[caseFile budget_no_total.txt] [caseFile enc_signal.dat]}
    empty         {[caseFile budget_empty.txt] [caseFile enc_signal.dat]}
    missing       {[file join $scratch none.txt] [caseFile enc_signal.dat]}
    no_signal     {[caseFile budget_known.txt] [caseFile enc_zero_amplitude.dat]}
} {
    test budget-6.$name "refused: $name" -body {
        runTool budget.tcl {*}[eval list $arguments]
    } -match glob -result {1 {} {error: *}}
}

file delete -force $scratch
cleanupTests
