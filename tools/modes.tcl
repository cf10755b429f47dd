# ----------------------------------------------------------------------------
# modes.tcl  leakage, input current and baseline of each range
# ----------------------------------------------------------------------------
# Runs `signoff sim` on signoff/holvane.toml at each corner and range, and
# writes the modes table in Markdown. The largest leakage of a range is the
# last step of the leakage list at which gain, INL and recovery all meet the
# specification's limits, every smaller step meeting them too.

# Usage: tclsh tools/modes.tcl [--schematic] [--jobs N] [OUTPUT [CORNER ...]]
# --schematic simulates every cell's schematic instead of the drawn ones.
# --jobs runs N corner-and-range rows at once, each in its own run folder
# under build/modes with one ngspice run at a time.
source [file join [file dirname [file normalize [info script]]] measure.tcl]

set config signoff/holvane.toml
set schematic 0
set jobs 1
set row ""
while {[string match --* [lindex $argv 0]]} {
    switch -- [lindex $argv 0] {
        --schematic {set schematic 1; set argv [lrange $argv 1 end]}
        --jobs      {set jobs [lindex $argv 1]; set argv [lrange $argv 2 end]}
        --row       {set row [lrange $argv 1 2]; set argv [lrange $argv 3 end]}
        default     {error "modes: unknown option [lindex $argv 0]"}
    }
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    error "modes: --jobs takes a whole number, not $jobs"
}
set argc [llength $argv]
set output [expr {$argc ? [lindex $argv 0] : "doc/modes.md"}]
set corners [expr {$argc > 1 ? [lrange $argv 1 end]
                   : {tt ss_cold ff_hot ff_hot_lv_high ss_hot_lv_low ff_cold_hv_low}}]
set ranges {0 1 2 3}
set steps {10n 20n 30n 40n 50n 60n 80n 100n 120n 140n 160n 180n 200n 240n}

# bench, fixed parameters, figure, min, max
set checks {
    pulse_range     {qin=4f}  gain_mv_fc    45 80
    linearity_range {}        inl_pct       -  2
    recovery_range  {qin=8f}  recovery_pct  -  2
}

proc nanoamps {text} {
    if {![regexp {^([0-9.]+)n$} $text -> value]} {
        error "leakage step is not in nA: $text"
    }
    return $value
}

# figures of every printed run, as a dict: leakage text -> figure dict
proc simulate {config bench corner parameters} {
    global schematic row
    set command [list signoff sim $config $bench --corner $corner --samples 0]
    if {$schematic} {
        lappend command --schematic
    }
    if {[llength $row]} {
        lappend command --out build/modes/[join $row _] -j 1
    }
    foreach parameter $parameters {
        lappend command --at $parameter
    }
    # signoff sim exits non-zero when a row is missed, which a sweep past
    # the capacity does on purpose: only a run that prints nothing fails
    catch {exec {*}$command 2>@1} text
    set runs [dict create]
    foreach line [split $text \n] {
        if {[regexp "^$bench $corner (\[^:\]*): (.*)$" $line -> header body]} {
            if {![regexp {ileak=(\S+)} $header -> leakage]} {
                set leakage none
            }
            set figures [dict create]
            foreach pair [split $body ,] {
                if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
                    dict set figures $name $value
                }
            }
            dict set runs $leakage $figures
        }
    }
    if {![dict size $runs]} {
        error "[join $command]: no figures printed"
    }
    return $runs
}

proc figureOf {runs key name where} {
    if {![dict exists $runs $key $name]} {
        error "$where: no $name for $key"
    }
    set value [dict get $runs $key $name]
    if {![string is double -strict $value]} {
        error "$where: $name is not a number: $value"
    }
    return $value
}

# one row of the table: a corner at one range
proc modeRow {config corner range} {
    global steps checks
    puts stderr "modes: $corner range $range"
    set capacity [simulate $config capacity $corner [list range=$range]]
    set capacityNa [figureOf $capacity none capacity_na "capacity $corner"]
    set baseline [figureOf $capacity none baseline_mv_na "capacity $corner"]
    set held [figureOf $capacity none baseline40_mv_na "capacity $corner"]

    # the steps up to the first one past the capacity
    set rangeSteps {}
    foreach step $steps {
        lappend rangeSteps $step
        if {[nanoamps $step] > $capacityNa} break
    }
    set met [dict create]
    foreach step $rangeSteps {
        dict set met $step 1
    }
    foreach {bench fixed name low high} $checks {
        set runs [simulate $config $bench $corner \
            [list {*}$fixed range=$range ileak=[join $rangeSteps ,]]]
        foreach step $rangeSteps {
            set value [figureOf $runs $step $name "$bench $corner"]
            if {($low ne "-" && $value < $low) || ($high ne "-" && $value > $high)} {
                dict lappend failures $corner/$range/$step $name
                dict set met $step 0
            }
        }
    }
    set largest 0
    set limitedBy "all steps met"
    foreach step $rangeSteps {
        if {![dict get $met $step]} {
            set limitedBy "at [nanoamps $step] nA: [join [dict get $failures $corner/$range/$step] {, }]"
            break
        }
        set largest [nanoamps $step]
    }
    return [format "| %s | %d | %s | %.1f | %.2f | %.3f | %s |" \
        $corner $range $largest $capacityNa $baseline $held $limitedBy]
}

# a child process of this script for each row, at most jobs at once, each
# printing its row on its last line
if {[llength $row]} {
    puts [modeRow $config {*}$row]
    exit 0
}
set tasks {}
foreach corner $corners {
    foreach range $ranges {lappend tasks [list $corner $range]}
}
set commands {}
foreach task $tasks {
    set command [list [info nameofexecutable] [info script]]
    if {$schematic} {lappend command --schematic}
    lappend commands [list {*}$command --row {*}$task]
}
set rows {}
foreach task $tasks last [::measure::pool $commands $jobs] {
    if {![string match "| *" $last]} {
        error "modes: row $task printed no row"
    }
    lappend rows $last
}

# the commit the table was made on, marked where the circuit differs from it
proc circuitCommit {} {
    set commit [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain -- xschem spice layout benches] ne ""} {
        append commit " with uncommitted changes to the circuit"
    }
    return $commit
}

set channel [open $output w]
puts $channel "# Range modes

The range pins scale every feedback tail, the main cell's and the ten
copies', by 1, 2, 3 and 4. The table was written by `make modes`
(tools/modes.tcl) on the circuit of commit [circuitCommit] from `signoff sim` runs of signoff/holvane.toml at each of
the corners listed in it, [expr {$schematic ? "on the schematic of every cell" : "on the drawn cells' extracted netlists (capacitance only) and the schematic of the others"}]. The largest leakage is the last of the steps
[join [lmap step $steps {nanoamps $step}] {, }] nA at which the gain at 4 fC
(45 to 80 mV/fC), the INL over 0.5 to 8 fC (at most 2 %) and the recovery
after 8 fC (at most 2 %) all hold, with every smaller step holding too; the
sweep stops at the first step above the capacity. The
largest average input current is the DC input current that moves `pre`
150 mV from its idle level, 97 % of the feedback's limit (benches/capacity.sp);
leakage and the mean current of the hits share it. The baseline shift is that
of `out` per nA of input current, over the first 10 nA, where the baseline
holder rests on its floor, and from 10 to 40 nA, where it holds `sh` at
vref_sh (without the holder, -1.9 to -2.6 mV/nA throughout).

| corner | range | largest leakage (nA) | largest average input current (nA) | baseline shift, 0 to 10 nA (mV/nA) | baseline shift, 10 to 40 nA (mV/nA) | first miss |
|---|---|---|---|---|---|---|"
puts $channel [join $rows \n]
close $channel
puts "modes: wrote $output"
