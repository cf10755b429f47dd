# ----------------------------------------------------------------------------
# crossings.tcl  each block's shortest bench at the crossings
# ----------------------------------------------------------------------------
# Runs `signoff sim` on signoff/crossings/crossings.toml, one bench at one
# crossing at a time, and writes the figures as a Markdown table. A run that
# prints no figure, or a figure that is not a number, stops the script.

set config signoff/crossings/crossings.toml
set output [expr {$argc ? [lindex $argv 0] : "doc/crossings.md"}]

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
    recovery_range {qin=8f ileak=10n range=3} {recovery_pct {- 2}}
    margin     {ileak=0 range=3}         {margin_mv {50 -}}
    tail       {}                        {tail_ratio1 {1.9 2.1} tail_ratio2 {2.85 3.15} tail_ratio3 {3.8 4.2}}
}

proc simulate {config bench corner parameters} {
    set command [list signoff sim $config $bench --corner $corner]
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
set rows {}
foreach {bench parameters taken} $runs {
    set cells [dict create]
    foreach {corner about} $crossings {
        puts stderr "crossings: $bench $parameters at $corner"
        set figures [simulate $config $bench $corner $parameters]
        foreach {name limits} $taken {
            if {![dict exists $figures $name]} {
                error "$bench at $corner printed no $name"
            }
            dict lappend cells $name [verdict [dict get $figures $name] $limits]
        }
    }
    foreach {name limits} $taken {
        lassign $limits low high
        set limit [expr {$low eq "-" ? ($high eq "-" ? "printed" : "<= $high")
                         : ($high eq "-" ? ">= $low" : "$low to $high")}]
        set label [expr {[llength $parameters] ? "$bench ([join $parameters {, }])" : $bench}]
        lappend rows "| $label | $name | $limit | [join [dict get $cells $name] { | }] |"
    }
}

set channel [open $output w]
puts $channel "# Crossings

The table gives each block's shortest bench at the crossings that the
specification's ranges allow, simulated once outside CI on the cells of
signoff/holvane.toml (schematic netlists, or the extracted layout where a
cell has one) with `signoff sim`. It was written by `make crossings`
(tools/crossings.tcl). A miss is marked in bold; each is kept as a row at the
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
