# ----------------------------------------------------------------------------
# crossings.tcl  each block's shortest bench at the crossings
# ----------------------------------------------------------------------------
# Runs `signoff sim` on signoff/crossings/crossings.toml, one bench at one
# crossing at a time, and writes the figures as a Markdown table. A run that
# prints no figure, or a figure that is not a number, stops the script.

# Usage: tclsh tools/crossings.tcl [--jobs N] [OUTPUT]
# --jobs runs N crossings at once, each in its own run folder under
# build/crossings with one ngspice run at a time.
source [file join [file dirname [file normalize [info script]]] measure.tcl]

set config signoff/crossings/crossings.toml
set jobs 1
set only ""
while {[string match --* [lindex $argv 0]]} {
    switch -- [lindex $argv 0] {
        --jobs     {set jobs [lindex $argv 1]; set argv [lrange $argv 2 end]}
        --crossing {set only [lindex $argv 1]; set argv [lrange $argv 2 end]}
        default    {error "crossings: unknown option [lindex $argv 0]"}
    }
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    error "crossings: --jobs takes a whole number, not $jobs"
}
set output [expr {[llength $argv] ? [lindex $argv 0] : "doc/crossings.md"}]

set crossings {
    ss_cold_lv_low  {ss, -30 C, 1.62 V, passives low}
    ff_hot_lv_high  {ff, 70 C, 1.62 V, passives high}
    ff_hot_lv_low   {ff, 70 C, 1.62 V, passives low}
    ss_hot_lv_high  {ss, 70 C, 1.62 V, passives high}
    ss_hot_lv_low   {ss, 70 C, 1.62 V, passives low}
    tt_hot_high     {tt, 70 C, 1.8 V, passives high}
    tt_hot_low      {tt, 70 C, 1.8 V, passives low}
    ff_cold_hv_low  {ff, -30 C, 1.98 V, passives low}
    fs_cold_lv_high {fs, -30 C, 1.62 V, passives high}
    fs_cold_lv_low  {fs, -30 C, 1.62 V, passives low}
}

# bench, its parameters, and the figures taken with the specification's
# limit each is held to (min max, "-" for none)
set runs {
    pulse      {qin=4f ileak=10n}        {gain_mv_fc {45 80} tpeak_ns {18 32}}
    recovery   {qin=8f ileak=10n}        {recovery_pct {- 2} pre_undershoot_pct {- -}}
    noise      {cdet=5p ileak=10n}       {enc_e {- 900}}
    loop       {cdet=2p}                 {pm_deg {70 -}}
    loop       {cdet=10p}                {pm_deg {70 -}}
    shloop     {}                        {pm_deg {60 -}}
    boostn     {}                        {pm_deg {60 -}}
    boostp     {}                        {pm_deg {60 -}}
    linearity  {ileak=10n}               {inl_pct {- 2}}
    recovery_range {qin=8f ileak=10n range=3} {recovery_pct {- 2} pre_undershoot_pct {- -}}
    loop_range {cdet=10p range=3}        {pm_deg {70 -}}
    resetloop  {cdet=10p range=3}        {pm_deg {60 -}}
    margin     {ileak=0 range=3}         {margin_mv {50 -}}
    tail       {}                        {tail_ratio1 {1.9 2.1} tail_ratio2 {2.85 3.15} tail_ratio3 {3.8 4.2}}
    fbcell     {range=0}                 {degeneration {2 -} gf_us {- -}}
    fbcell     {range=3}                 {degeneration {2 -} gf_us {- -}}
}

proc simulate {config bench corner parameters} {
    set command [list signoff sim $config $bench --corner $corner \
        --out build/crossings/$corner -j 1]
    foreach parameter $parameters {
        lappend command --at $parameter
    }
    if {[catch {exec {*}$command 2>@1} text]} {
        error "[join $command]: $text"
    }
    foreach line [split $text \n] {
        if {[regexp "^$bench $corner\[^:\]*: (.*)$" $line -> body]} {
            set figures [dict create]
            foreach pair [split $body ,] {
                if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
                    dict set figures $name $value
                }
            }
            return $figures
        }
    }
    error "[join $command]: no figures printed"
}

proc verdict {value limits} {
    lassign $limits low high
    if {![string is double -strict $value]} {
        error "figure is not a number: $value"
    }
    if {($low ne "-" && $value < $low) || ($high ne "-" && $value > $high)} {
        return "**$value** (miss)"
    }
    return $value
}

set header "| bench | figure | limit |"
set rule "|---|---|---|"
foreach {corner about} $crossings {
    append header " $corner |"
    append rule "---|"
}
# every figure taken at one crossing, as a dict: bench index -> name -> cell
proc crossingFigures {config corner runs} {
    set cells [dict create]
    set index 0
    foreach {bench parameters taken} $runs {
        puts stderr "crossings: $bench $parameters at $corner"
        set figures [simulate $config $bench $corner $parameters]
        foreach {name limits} $taken {
            if {![dict exists $figures $name]} {
                error "$bench at $corner printed no $name"
            }
            dict set cells $index $name [verdict [dict get $figures $name] $limits]
        }
        incr index
    }
    return $cells
}

# a child process of this script for each crossing, at most jobs at once,
# each printing its figures on its last line
if {$only ne ""} {
    puts [crossingFigures $config $only $runs]
    exit 0
}
set names [dict keys $crossings]
set commands [lmap corner $names {
    list [info nameofexecutable] [info script] --crossing $corner
}]
set found [dict create]
foreach corner $names last [::measure::pool $commands $jobs] {
    if {[catch {dict size $last}] || ![dict size $last]} {
        error "crossings: $corner printed no figures"
    }
    dict set found $corner $last
}

set rows {}
set index 0
foreach {bench parameters taken} $runs {
    foreach {name limits} $taken {
        lassign $limits low high
        set limit [expr {$low eq "-" ? ($high eq "-" ? "printed" : "<= $high")
                         : ($high eq "-" ? ">= $low" : "$low to $high")}]
        set label [expr {[llength $parameters] ? "$bench ([join $parameters {, }])" : $bench}]
        set cells {}
        foreach {corner about} $crossings {
            lappend cells [dict get $found $corner $index $name]
        }
        lappend rows "| $label | $name | $limit | [join $cells { | }] |"
    }
    incr index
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
puts $channel "# Crossings

The table gives each block's shortest bench at the crossings that the
specification's ranges allow, simulated once outside CI on the cells of
signoff/holvane.toml (schematic netlists, or the extracted layout where a
cell has one) with `signoff sim`. It was written by `make crossings`
(tools/crossings.tcl) on the circuit of commit [circuitCommit]. A miss is marked in bold; each is kept as a row at the
project's corners or listed in signoff/pending.

The crossings are named in the following table.

| crossing | process, temperature, supply, passives |
|---|---|"
foreach {corner about} $crossings {
    puts $channel "| $corner | $about |"
}
puts $channel "
The figures at each crossing are given in the following table.

$header
$rule"
puts $channel [join $rows \n]
close $channel
puts "crossings: wrote $output"
