# ----------------------------------------------------------------------------
# records.tcl  the records that the model carries: linearity, pile-up and
#              overload, with a few points repeated on the transistors
# ----------------------------------------------------------------------------
#   tclsh tools/records.tcl run BUILD CORNER     one corner, into BUILD/CORNER.rec
#   tclsh tools/records.tcl write DOC BUILD CORNER...   the tables under DOC
#
# `run` first runs the bench `model` at the corner (signoff sim), which fits
# the model from block runs and checks it against the transistors, then runs
# in that bench's folder:
#   linearity  the model at 0.2 to 8 fC in 40 steps of 0.2 fC, and on to
#              16 fC; the transistors at 0.5, 4, 8 and 16 fC
#   pile-up    the model on 100 seeded Poisson hits of 4 fC at average
#              rates of a tenth, a third and all of the largest that the
#              modes table allows (its largest leakage over 4 fC), in each
#              range; the transistors at a third of it in range 0, 30 hits
#   overload   one 50 fC hit: time until out is back within 2 % of a 4 fC
#              peak, and the largest excursion; model and transistors
# Every run is one ngspice process on one thread; a failed run is an error.

source [file join [file dirname [file normalize [info script]]] model.tcl]
source [file join [file dirname [file normalize [info script]]] inl.tcl]

namespace eval ::records {
    variable root $::model::root
    variable charge 4e-15
    variable hits 100
    variable transistorHits 30
    variable overloadCharge 50e-15
    variable overloadStop 8e-6
}

# the largest leakage of each range at a corner, from the modes table
proc ::records::capacity {corner} {
    variable root
    set text [::measure::readText [file join $root doc modes.md]]
    set largest {}
    foreach line [split $text \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[lindex $cells 0] eq $corner && [llength $cells] >= 3} {
            dict set largest [lindex $cells 1] \
                [::measure::number [lindex $cells 2] "doc/modes.md, $corner"]
        }
    }
    foreach range {0 1 2 3} {
        if {![dict exists $largest $range]} {
            ::measure::fail "doc/modes.md has no row for $corner, range $range"
        }
        if {[dict get $largest $range] <= 0} {
            ::measure::fail "doc/modes.md: no leakage met at $corner, range $range"
        }
    }
    return $largest
}

# PWL triangles of the pulse bench (1 ns rise, 4 ns fall), one source a hit
proc ::records::hitSources {times charge} {
    set text "* hits.inc  written by tools/records.tcl\n"
    set index 0
    foreach time $times {
        set peak [expr {2 * $charge / 5e-9}]
        append text [format "ihit%d in 0 pwl(0 0 %.6e 0 %.6e %.6e %.6e 0)\n" \
            $index $time [expr {$time + 1e-9}] $peak [expr {$time + 5e-9}]]
        incr index
    }
    return $text
}

# seeded Poisson arrivals from start, count of them at an average rate
proc ::records::poisson {seed rate count start} {
    expr {srand($seed)}
    set time $start
    set times {}
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$time - log(1.0 - rand()) / $rate}]
        lappend times $time
    }
    return $times
}

# a wave run in its own sub-folder of the bench folder
proc ::records::wave {dir tag deck hits params card} {
    set sub [file join $dir wave.$tag]
    file mkdir $sub
    foreach name {header.spice cells.spice common.inc range.inc shaper.spice
                  holvane.spice holvane.osdi .spiceinit} {
        ::model::copyFile [file join $dir $name] [file join $sub $name]
    }
    set channel [open [file join $sub params.inc] w]
    puts $channel $card
    close $channel
    set channel [open [file join $sub hits.inc] w]
    puts -nonewline $channel $hits
    close $channel
    set figures [::model::run $sub $deck $tag $params]
    set rows [::measure::readTable [file join $sub wave.dat] 2]
    list [lindex [::modelfit::need $figures base_v "$deck $tag"] 0] $rows
}

# value of a wave at a time, by linear interpolation
proc ::records::at {rows time} {
    set previous [lindex $rows 0]
    foreach row $rows {
        if {[lindex $row 0] >= $time} {
            lassign $previous t0 v0
            lassign $row t1 v1
            if {$t1 == $t0} {return $v1}
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set previous $row
    }
    ::measure::fail "the wave ends at [lindex $previous 0] s, before $time s"
}

# mean and relative spread in %
proc ::records::spread {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set square 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($square / $count) / abs($mean) * 100}]
}

proc ::records::card {parts range} {
    lassign $parts ranges preamp shaper buffer holder
    ::modelfit::card holvane $range $ranges $preamp $shaper $buffer $holder
}

# the model and the channel on one hit of q at range; {peak_mv tpeak_ns}
proc ::records::hit {dir which q range tag} {
    set params [dict create qin $q ileak 0 range $range]
    set figures [::model::run $dir ${which}_hit $tag $params]
    ::modelfit::need $figures {peak_mv tpeak_ns} "${which}_hit $tag"
}

proc ::records::linearity {dir parts} {
    set result {}
    ::model::writeCard $dir $parts 0
    for {set step 1} {$step <= 48} {incr step} {
        set q [expr {$step <= 40 ? $step * 0.2 : 8.0 + ($step - 40)}]
        lassign [hit $dir model [format %.1ff $q] 0 lin$step] peak
        lappend result model [format %.1f $q] $peak
    }
    foreach q {0.5 4.0 8.0 16.0} {
        lassign [hit $dir channel ${q}f 0 lin_t$q] peak
        lappend result transistors $q $peak
    }
    return $result
}

# pile-up in each range at three rates; one transistor point
proc ::records::pileup {dir parts corner} {
    variable charge
    variable hits
    variable transistorHits
    set largest [capacity $corner]
    set result {}
    foreach range {0 1 2 3} {
        ::model::writeCard $dir $parts $range
        lassign [hit $dir model 4f $range pile_r$range] peak tpeak
        set maximum [expr {[dict get $largest $range] * 1e-9 / $charge}]
        set index 0
        foreach share {0.1 0.333333 1.0} {
            set rate [expr {$maximum * $share}]
            set seed [expr {1000 + 100 * $range + $index}]
            set times [poisson $seed $rate $hits 1e-6]
            set stop [expr {[lindex $times end] + 1e-6}]
            set which model
            set tag r${range}_$index
            lappend result [pileupRun $dir $which $tag $times $stop $rate $range \
                $peak $tpeak [card $parts $range]]
            if {$range == 0 && $index == 1} {
                set times [lrange $times 0 [expr {$transistorHits - 1}]]
                set stop [expr {[lindex $times end] + 1e-6}]
                lassign [hit $dir channel 4f 0 pile_t] peakT tpeakT
                lappend result [pileupRun $dir channel ${tag}_t $times $stop $rate $range \
                    $peakT $tpeakT [card $parts $range]]
            }
            incr index
        }
    }
    return $result
}

# amplitude at the single hit's peaking time after each hit, against the
# idle baseline; baseline 1 ns before each hit
proc ::records::pileupRun {dir which tag times stop rate range peak tpeak card} {
    variable charge
    set params [dict create tstop $stop tmax 1n range $range ileak 0]
    lassign [wave $dir $tag ${which}_wave [hitSources $times $charge] $params $card] base rows
    set amplitudes {}
    set shifts {}
    foreach time $times {
        lappend amplitudes [expr {($base - [at $rows [expr {$time + $tpeak * 1e-9}]]) * 1e3}]
        lappend shifts [expr {([at $rows [expr {$time - 1e-9}]] - $base) * 1e3}]
    }
    lassign [spread $amplitudes] mean spread
    lassign [spread $shifts] shift
    dict create which $which range $range rate_mhz [expr {$rate / 1e6}] hits [llength $times] \
        single_mv $peak mean_mv $mean spread_pct $spread shift_mv $shift
}

# one 50 fC hit: recovery to within 2 % of a 4 fC peak, largest excursion
proc ::records::overload {dir parts} {
    variable overloadCharge
    variable overloadStop
    set result {}
    foreach which {model channel} {
        ::model::writeCard $dir $parts 0
        lassign [hit $dir $which 4f 0 over_$which] peak
        set params [dict create tstop $overloadStop tmax 2n range 0 ileak 0]
        lassign [wave $dir over_$which ${which}_wave [hitSources {1e-6} $overloadCharge] \
            $params [card $parts 0]] base rows
        set band [expr {0.02 * $peak * 1e-3}]
        set excursion 0.0
        set last 1e-6
        foreach row $rows {
            lassign $row time value
            set offset [expr {abs($value - $base)}]
            if {$offset > $excursion} {set excursion $offset}
            if {$time > 1e-6 && $offset > $band} {set last $time}
        }
        if {$last >= [lindex $rows end 0] - 1e-9} {
            ::measure::fail "$which: out is not back within 2 % of a 4 fC peak\
                by $overloadStop s"
        }
        lappend result [dict create which $which peak4_mv $peak \
            recovery_us [expr {($last - 1e-6) * 1e6}] excursion_mv [expr {$excursion * 1e3}]]
    }
    return $result
}

proc ::records::run {build corner} {
    variable root
    set out [file join $build $corner]
    file delete -force $out
    set here [pwd]
    cd $root
    # signoff sim exits non-zero when the row model is missed: the fit and
    # its error are still there, and the tables print the error
    set failed [catch {exec signoff sim signoff/holvane.toml model --corner $corner \
            --samples 0 --out $out -j 1 2>@1} log]
    cd $here
    set dir [file join $out spec model $corner]
    if {$failed && ![file exists [file join $dir model.fit]]} {
        ::measure::fail "signoff sim model at $corner failed: [string range $log end-600 end]"
    }
    set check [::modelfit::figures [::measure::readText [file join $dir command.log]] \
        "$dir/command.log"]
    set parts [::measure::readText [file join $dir model.fit]]
    set record [dict create corner $corner \
        err_pct [lindex [::modelfit::need $check err_pct model] 0] \
        linearity [linearity $dir $parts] \
        pileup [pileup $dir $parts $corner] \
        overload [overload $dir $parts]]
    set channel [open [file join $build $corner.rec] w]
    puts $channel $record
    close $channel
}

# ---------------------------------------------------------------------------
# tables
# ---------------------------------------------------------------------------
proc ::records::header {title command} {
    return "# $title\n\nWritten by `$command` (tools/records.tcl) from ngspice runs at each\
corner, with the model fitted there from its block runs by the bench `model`\
(its error at 4 fC against the transistors is in each table). Every figure\
names its source: *model* is model/holvane.va, *transistors* the channel with\
the drawn core extracted (C only) and the other cells schematic.\n\n"
}

proc ::records::write {doc build corners} {
    file mkdir $doc
    set records {}
    foreach corner $corners {
        lappend records [::measure::readText [file join $build $corner.rec]]
    }
    set command "make records"

    # linearity
    set text [header "Linearity record" $command]
    append text "Peak amplitude at the buffer output against charge, range 0, 5 pF, no\
leakage. INL is over the 40 model points from 0.2 to 8 fC, as % of the fitted\
full scale at 8 fC (tools/inl.tcl); the points above 8 fC show where the\
feedback saturates. The transistor points are repeated runs, with the model's\
difference from them.\n\n"
    append text "| corner | model error at 4 fC (%) | model INL 0.2 to 8 fC (% FS) | model gain fit (mV/fC) | worst at (fC) |\n|---|---|---|---|---|\n"
    set dataLines {}
    foreach record $records {
        set charges {}
        set amplitudes {}
        set model {}
        foreach {which q peak} [dict get $record linearity] {
            if {$which eq "model"} {
                dict set model $q $peak
                if {$q <= 8.0} {
                    lappend charges $q
                    lappend amplitudes $peak
                }
            }
        }
        set figures [::inl::nonlinearity $charges $amplitudes]
        append text [format "| %s | %.2f | %.3f | %.2f | %.1f |\n" [dict get $record corner] \
            [dict get $record err_pct] [dict get $figures inl_pct] \
            [dict get $figures gain_fit_mv_fc] [dict get $figures inl_worst_fc]]
    }
    append text "\nModel and transistors at the repeated points, and above 8 fC (model only):\n\n"
    append text "| corner | charge (fC) | model (mV) | transistors (mV) | model less transistors (%) |\n|---|---|---|---|---|\n"
    foreach record $records {
        set model {}
        foreach {which q peak} [dict get $record linearity] {
            if {$which eq "model"} {dict set model $q $peak}
        }
        foreach {which q peak} [dict get $record linearity] {
            if {$which ne "transistors"} continue
            set key [format %.1f $q]
            set m [dict get $model $key]
            append text [format "| %s | %s | %.1f | %.1f | %+.2f |\n" [dict get $record corner] \
                $key $m $peak [expr {($m - $peak) / $peak * 100}]]
        }
        foreach q {10.0 12.0 14.0 16.0} {
            append text [format "| %s | %s | %.1f | | |\n" [dict get $record corner] $q \
                [dict get $model $q]]
        }
    }
    writeFile [file join $doc linearity.md] $text

    # pile-up
    set text [header "Pile-up record" $command]
    append text "Seeded Poisson hits of 4 fC, no leakage. The largest rate in each range is\
the largest leakage of doc/modes.md at that corner over 4 fC, since the\
hits' mean current shares the feedback's capacity with the leakage. The\
amplitude of each hit is read at the single hit's peaking time against the\
idle baseline; the spread is the rms over the mean; the baseline shift is the\
mean level 1 ns before each hit less the idle level. The model's holder is\
linear and sources as well as sinks (the drawn one only sinks).\n\n"
    append text "| corner | range | source | rate (MHz) | hits | single hit (mV) | mean amplitude (mV) | spread (%) | baseline shift (mV) |\n|---|---|---|---|---|---|---|---|---|\n"
    foreach record $records {
        foreach run [dict get $record pileup] {
            append text [format "| %s | %d | %s | %.2f | %d | %.1f | %.1f | %.2f | %+.2f |\n" \
                [dict get $record corner] [dict get $run range] \
                [expr {[dict get $run which] eq "model" ? "model" : "transistors"}] \
                [dict get $run rate_mhz] [dict get $run hits] [dict get $run single_mv] \
                [dict get $run mean_mv] [dict get $run spread_pct] [dict get $run shift_mv]]
        }
    }
    writeFile [file join $doc pileup.md] $text

    # overload
    set text [header "Overload record" $command]
    append text "One 50 fC hit at 5 pF, range 0, no leakage: the time from the hit until\
`out` stays within 2 % of a 4 fC peak of its idle level, and the largest\
excursion of `out` from it.\n\n"
    append text "| corner | source | 4 fC peak (mV) | recovery (us) | largest excursion (mV) |\n|---|---|---|---|---|\n"
    foreach record $records {
        foreach run [dict get $record overload] {
            append text [format "| %s | %s | %.1f | %.2f | %.0f |\n" [dict get $record corner] \
                [expr {[dict get $run which] eq "model" ? "model" : "transistors"}] \
                [dict get $run peak4_mv] [dict get $run recovery_us] [dict get $run excursion_mv]]
        }
    }
    writeFile [file join $doc overload.md] $text
}

proc ::records::writeFile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

if {[::measure::isMain]} {
    if {[catch {
        switch -- [lindex $::argv 0] {
            run {
                if {[llength $::argv] != 3} {::measure::fail "usage: records.tcl run BUILD CORNER"}
                ::records::run [file normalize [lindex $::argv 1]] [lindex $::argv 2]
            }
            write {
                if {[llength $::argv] < 4} {::measure::fail "usage: records.tcl write DOC BUILD CORNER..."}
                ::records::write [lindex $::argv 1] [lindex $::argv 2] [lrange $::argv 3 end]
            }
            default {::measure::fail "usage: records.tcl run|write ..."}
        }
    } message]} {
        puts stderr "error: $message"
        exit 1
    }
    exit 0
}
