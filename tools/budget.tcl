# ----------------------------------------------------------------------------
# budget.tcl  equivalent noise charge shared out by contributor
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] enc.tcl]

namespace eval ::budget {
    # contributor groups, first match wins; patterns are on the device path
    variable groups {
        input_flicker   {^xdut\.xpre\.xmin\.1overf$}
        input_white     {^xdut\.xpre\.xmin(\..*)?$}
        load            {^xdut\.xpre\.(xmld|xrf|xmcf|xmref)$}
        boosters        {^xdut\.xpre\.(xmbn|xmbnl|xmbp|xmbpd|xmbpm|xmbpl|xmrep|xrrep|xmrs|xrg|xmcg|xmpn|xmnd)$}
        preamp_other    {^xdut\.xpre\.}
        feedback_rdeg   {^xdut\.(xfb|xsh\.xcopy[0-9]+)\.(xrdeg|xrdeg[12][ab]|xmsw[12])(\.x0)?$}
        feedback_tails  {^xdut\.(xfb|xsh\.xcopy[0-9]+)\.(xmta|xmtb)$}
        feedback        {^xdut\.(xfb|xsh\.xcopy[0-9]+)\.}
        shaper_r        {^xdut\.xsh\.(xr1|xr2)$}
        shaper_amp      {^xdut\.xsh\.xamp\.}
        holder          {^xdut\.xsh\.xblh\.}
        leakage         {^ddet$}
        buffer          {^xdut\.xbuf\.}
        bias            {^xdut\.xbias\.}
        bench           {^[^.]+$}
    }
    # largest mismatch between the total and the sum of its parts
    variable closure 0.01
}

# device noise totals, one a device, from `print all` in the noise2 plot.
# The input device is split into its flicker generator and the rest.
proc ::budget::readTotals {path} {
    set lines [split [::measure::readText $path] \n]
    set totals [dict create]
    set grand ""
    set inputFlicker ""
    foreach line $lines {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name text]} {
            ::measure::fail "$path: unparsed line: $line"
        }
        set value [::measure::number $text $path]
        if {![string match onoise_total* $name]} continue
        if {$name eq "onoise_total"} {
            set grand $value
        } elseif {[regexp {^onoise_total\.m\.(.+)\.msky130[^.]*$} $name -> device]} {
            dict set totals $device $value
        } elseif {[regexp {^onoise_total\.m\.xdut\.xpre\.xmin\.msky130[^.]*\.1overf$} $name]} {
            set inputFlicker $value
        } elseif {[regexp {^onoise_total_r\.(.+)\.(rbody|rhead)$} $name -> device part]} {
            dict set totals $device.$part $value
        } elseif {[regexp {^onoise_total_([a-z][a-z0-9]*)$} $name -> device]} {
            dict set totals $device $value
        }
    }
    if {$grand eq ""} {
        ::measure::fail "$path: no onoise_total"
    }
    if {$inputFlicker eq "" || ![dict exists $totals xdut.xpre.xmin]} {
        ::measure::fail "$path: input device xdut.xpre.xmin not found"
    }
    set whole [dict get $totals xdut.xpre.xmin]
    dict set totals xdut.xpre.xmin [expr {sqrt(max($whole ** 2 - $inputFlicker ** 2, 0.0))}]
    dict set totals xdut.xpre.xmin.1overf $inputFlicker
    list $grand $totals
}

# group name of a device path; resistor parts count with their resistor
proc ::budget::groupOf {device} {
    variable groups
    regsub {\.(rbody|rhead)$} $device {} device
    foreach {group pattern} $groups {
        if {[regexp $pattern $device]} {
            return $group
        }
    }
    return other
}

proc ::budget::measure {budgetPath signalPath} {
    variable groups
    variable closure
    lassign [readTotals $budgetPath] grand totals
    set power [dict create]
    foreach {group pattern} $groups {
        dict set power $group 0.0
    }
    dict set power other 0.0
    set sum 0.0
    dict for {device volts} $totals {
        dict set power [groupOf $device] \
            [expr {[dict get $power [groupOf $device]] + $volts ** 2}]
        set sum [expr {$sum + $volts ** 2}]
    }
    if {$grand <= 0} {
        ::measure::fail "$budgetPath: total output noise is $grand"
    }
    if {abs($sum - $grand ** 2) > $closure * $grand ** 2} {
        ::measure::fail "$budgetPath: parts give [expr {sqrt($sum)}] V against the total $grand V"
    }
    set perElectron [::enc::voltsPerElectron $signalPath]
    set figures [list budget_total_e [expr {$grand / $perElectron}]]
    dict for {group part} $power {
        lappend figures budget_${group}_e [expr {sqrt($part) / $perElectron}] \
            budget_${group}_pct [expr {100.0 * $part / $sum}]
    }
    return $figures
}

if {[::measure::isMain]} {
    ::measure::run ::budget::measure {budget.txt signal.dat} \
        "budget.tcl ?BUDGET SIGNAL?"
}
