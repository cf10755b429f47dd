# ----------------------------------------------------------------------------
# plots.tcl  the datasheet's plots, from ngspice runs and the records
# ----------------------------------------------------------------------------
#   tclsh tools/plots.tcl ?--jobs N? DOC CORNER...
#
# Needs `make records` first (its folders hold each corner's fitted model and
# cells). Runs, each an ngspice process on one thread, at most N at once:
#   pulses   the transistor channel on one hit of 0.5, 1, 2, 4 and 8 fC
#   enc      the noise bench at 2.5, 5, 7.5 and 10 pF, typical corner
#            (transistors), and the model's .noise at the same capacitances
#   loop     the loop bench at 2 and 10 pF, typical corner
# then writes gnuplot scripts and data under build/plots and PNGs under DOC:
#   pulses.png linearity.png enc.png loop.png pileup.png overload.png
# The core layout's picture is doc/core_layout.png (make layout-png).

source [file join [file dirname [file normalize [info script]]] records.tcl]
source [file join [file dirname [file normalize [info script]]] loop.tcl]

namespace eval ::plots {
    variable root $::model::root
    variable charges {0.5 1 2 4 8}
    variable capacitances {2.5 5 7.5 10}
}

proc ::plots::folder {build corner} {
    set dir [file join $build records $corner spec model $corner]
    if {![file exists [file join $dir model.fit]]} {
        ::measure::fail "$dir has no model.fit: run make records first"
    }
    return $dir
}

proc ::plots::writeData {path rows} {
    set channel [open $path w]
    puts $channel "# written by tools/plots.tcl"
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

# one job, run as its own process by the pool: prints its data file
proc ::plots::job {kind build corner value} {
    variable root
    set out [file join $build plots]
    file mkdir $out
    switch -- $kind {
        pulse {
            set dir [folder $build $corner]
            set parts [::measure::readText [file join $dir model.fit]]
            set q [expr {$value * 1e-15}]
            lassign [::records::wave $dir pulse_$value channel_wave \
                [::records::hitSources {500e-9} $q] {tstop 700n tmax 0.1n range 0 ileak 0} \
                [::records::card $parts 0]] base rows
            set data {}
            foreach row $rows {
                lassign $row time volts
                if {$time >= 450e-9} {
                    lappend data [list [expr {($time - 500e-9) * 1e9}] [expr {($volts - $base) * 1e3}]]
                }
            }
            return [writeData [file join $out pulse_${corner}_$value.dat] $data]
        }
        enc {
            set run [file join $out enc_$value]
            cd $root
            exec signoff sim signoff/holvane.toml noise --corner $corner --samples 0 \
                --at cdet=${value}p --at ileak=0 --out $run -j 1 2>@1
            set log [::measure::readText [file join $run spec noise $corner run.log]]
            set figures [::modelfit::figures $log $run]
            return [writeData [file join $out enc_t_$value.dat] \
                [list [list $value [lindex [::modelfit::need $figures enc_e $run] 0]]]]
        }
        loop {
            set run [file join $out loop_$value]
            cd $root
            exec signoff sim signoff/holvane.toml loop --corner $corner --samples 0 \
                --at cdet=${value}p --out $run -j 1 2>@1
            set rows [::measure::readRising [file join $run spec loop $corner loop.dat] 3 10 frequency]
            set phases [::loop::unwrap [::measure::column $rows 1] [::measure::column $rows 2]]
            set data {}
            foreach row $rows phase $phases {
                lassign $row frequency re im
                lappend data [list $frequency [expr {10 * log10($re ** 2 + $im ** 2)}] $phase]
            }
            return [writeData [file join $out loop_$value.dat] $data]
        }
    }
    ::measure::fail "unknown job $kind"
}

# the model's ENC at each capacitance, in a corner's records folder
proc ::plots::modelNoise {build corner} {
    variable capacitances
    set dir [folder $build $corner]
    set parts [::measure::readText [file join $dir model.fit]]
    ::model::writeCard $dir $parts 0
    set data {}
    foreach c $capacitances {
        ::model::run $dir model_noise enc$c [dict create qin 4f ileak 0 cdet ${c}p range 0]
        set figures [::enc::measure [file join $dir noise.dat] [file join $dir signal.dat]]
        lappend data [list $c [dict get $figures enc_e]]
    }
    writeData [file join $build plots enc_m_$corner.dat] $data
}

proc ::plots::gnuplot {build doc name script} {
    set path [file join $build plots $name.gp]
    set channel [open $path w]
    puts $channel "# written by tools/plots.tcl"
    puts $channel "set terminal pngcairo size 800,520 font 'sans,10'"
    puts $channel "set output '[file join $doc $name.png]'"
    puts $channel "set grid"
    puts $channel $script
    close $channel
    exec gnuplot $path 2>@1
    if {[file size [file join $doc $name.png]] > 150000} {
        ::measure::fail "$doc/$name.png is over 150 kB"
    }
}

proc ::plots::main {jobs doc corners} {
    variable charges
    variable capacitances
    variable root
    set doc [file normalize $doc]
    set recordBuild [file join $root build]
    file mkdir [file join $recordBuild plots] $doc
    set commands {}
    foreach corner $corners {
        foreach q $charges {
            lappend commands [list [info nameofexecutable] [info script] job pulse $recordBuild $corner $q]
        }
    }
    foreach c $capacitances {
        lappend commands [list [info nameofexecutable] [info script] job enc $recordBuild tt $c]
    }
    foreach c {2 10} {
        lappend commands [list [info nameofexecutable] [info script] job loop $recordBuild tt $c]
    }
    ::measure::pool $commands $jobs
    foreach corner $corners {
        modelNoise $recordBuild $corner
    }
    set out [file join $recordBuild plots]

    # output pulses
    set plot "set title 'Output pulses, 0.5 to 8 fC, 5 pF, range 0 (transistors: drawn core extracted)'\n"
    append plot "set xlabel 'time from the hit (ns)'\nset ylabel 'out less its idle level (mV)'\nset key bottom right\nset xrange \[-20:200\]\nplot "
    set terms {}
    set styles {tt 1 ss_cold 2 ff_hot 3}
    foreach corner $corners {
        foreach q $charges {
            lappend terms "'$out/pulse_${corner}_$q.dat' using 1:2 with lines lt [dict get $styles $corner] title '[expr {$q == [lindex $charges 0] ? $corner : ""}]'"
        }
    }
    append plot [join $terms ", \\\n    "]
    gnuplot $recordBuild $doc pulses $plot

    # linearity and residuals
    set model {}
    set transistors {}
    set residuals {}
    set transistorResiduals {}
    foreach corner $corners {
        set record [::measure::readText [file join $recordBuild records $corner.rec]]
        set charges8 {}
        set amplitudes8 {}
        set rowsM {}
        set rowsT {}
        foreach {which q peak} [dict get $record linearity] {
            if {$which eq "model"} {
                lappend rowsM [list $q $peak]
                if {$q <= 8.0} {lappend charges8 $q; lappend amplitudes8 $peak}
            } else {
                lappend rowsT [list $q $peak]
            }
        }
        lassign [::inl::fit $charges8 $amplitudes8] offset slope
        set fullScale [expr {$offset + 8.0 * $slope}]
        set rowsR {}
        foreach q $charges8 a $amplitudes8 {
            lappend rowsR [list $q [expr {($a - $offset - $slope * $q) / $fullScale * 100}]]
        }
        set rowsTR {}
        foreach row $rowsT {
            lassign $row q a
            if {$q <= 8.0} {
                lappend rowsTR [list $q [expr {($a - $offset - $slope * $q) / $fullScale * 100}]]
            }
        }
        writeData [file join $out lin_m_$corner.dat] $rowsM
        writeData [file join $out lin_t_$corner.dat] $rowsT
        writeData [file join $out res_m_$corner.dat] $rowsR
        writeData [file join $out res_t_$corner.dat] $rowsTR
    }
    set plot "set multiplot layout 2,1 title 'Linearity, range 0, 5 pF: model sweep (lines), transistor points (dots)'\n"
    append plot "set xlabel 'charge (fC)'\nset ylabel 'peak amplitude (mV)'\nset key top left\nplot "
    set terms {}
    foreach corner $corners {
        set lt [dict get $styles $corner]
        lappend terms "'$out/lin_m_$corner.dat' using 1:2 with lines lt $lt title 'model $corner'" \
            "'$out/lin_t_$corner.dat' using 1:2 with points lt $lt pt 7 title 'transistors $corner'"
    }
    append plot [join $terms ", \\\n    "]
    append plot "\nset ylabel 'residual from the model fit, 0.2 to 8 fC (% FS)'\nset xrange \[0:8.2\]\nplot "
    set terms {}
    foreach corner $corners {
        set lt [dict get $styles $corner]
        lappend terms "'$out/res_m_$corner.dat' using 1:2 with linespoints lt $lt pt 1 title 'model $corner'" \
            "'$out/res_t_$corner.dat' using 1:2 with points lt $lt pt 7 title 'transistors $corner'"
    }
    append plot [join $terms ", \\\n    "]
    append plot "\nunset multiplot"
    gnuplot $recordBuild $doc linearity $plot

    # ENC against detector capacitance
    set rows {}
    foreach c $capacitances {
        lappend rows [lindex [::measure::readTable [file join $out enc_t_$c.dat] 2] 0]
    }
    writeData [file join $out enc_t.dat] $rows
    set plot "set title 'ENC against detector capacitance, range 0, no leakage (estimate from .noise)'\n"
    append plot "set xlabel 'detector capacitance (pF)'\nset ylabel 'ENC (e rms)'\nset key top left\nset xrange \[2:10.5\]\nplot '$out/enc_t.dat' using 1:2 with linespoints lt 1 pt 7 title 'transistors tt'"
    foreach corner $corners {
        append plot ", \\\n    '$out/enc_m_$corner.dat' using 1:2 with lines lt [dict get $styles $corner] dt 2 title 'model $corner'"
    }
    gnuplot $recordBuild $doc enc $plot

    # loop gain
    set plot "set multiplot layout 2,1 title 'Preamplifier loop gain at 2 and 10 pF, tt (transistors: drawn core extracted)'\n"
    append plot "set logscale x\nset format x '10^{%L}'\nset xlabel 'frequency (Hz)'\nset ylabel 'gain (dB)'\nplot '$out/loop_2.dat' using 1:2 with lines lt 1 title '2 pF', '$out/loop_10.dat' using 1:2 with lines lt 2 title '10 pF'\n"
    append plot "set ylabel 'phase (deg)'\nplot '$out/loop_2.dat' using 1:3 with lines lt 1 title '2 pF', '$out/loop_10.dat' using 1:3 with lines lt 2 title '10 pF'\nunset multiplot"
    gnuplot $recordBuild $doc loop $plot

    # pile-up and overload waveforms at the first corner
    set corner [lindex $corners 0]
    set dir [folder $recordBuild $corner]
    set rows {}
    foreach row [::measure::readTable [file join $dir wave.r0_2 wave.dat] 2] {
        lassign $row time volts
        if {$time <= 4e-6} {lappend rows [list [expr {$time * 1e6}] $volts]}
    }
    writeData [file join $out pileup.dat] $rows
    set plot "set title 'Pile-up: seeded Poisson 4 fC hits at the largest rate of range 0, $corner (model)'\n"
    append plot "set xlabel 'time (us)'\nset ylabel 'out (V)'\nplot '$out/pileup.dat' using 1:2 with lines lt 1 notitle"
    gnuplot $recordBuild $doc pileup $plot
    foreach which {model channel} {
        set rows {}
        foreach row [::measure::readTable [file join $dir wave.over_$which wave.dat] 2] {
            lassign $row time volts
            lappend rows [list [expr {($time - 1e-6) * 1e6}] $volts]
        }
        writeData [file join $out over_$which.dat] $rows
    }
    set plot "set title 'Overload: one 50 fC hit, $corner'\n"
    append plot "set xlabel 'time from the hit (us)'\nset ylabel 'out (V)'\nset xrange \[-0.2:*\]\nplot '$out/over_model.dat' using 1:2 with lines lt 1 title 'model', '$out/over_channel.dat' using 1:2 with lines lt 2 title 'transistors'"
    gnuplot $recordBuild $doc overload $plot
}

if {[::measure::isMain]} {
    if {[catch {
        if {[lindex $::argv 0] eq "job"} {
            puts [::plots::job {*}[lrange $::argv 1 end]]
        } else {
            set jobs 1
            if {[lindex $::argv 0] eq "--jobs"} {
                set jobs [lindex $::argv 1]
                set ::argv [lrange $::argv 2 end]
            }
            if {[llength $::argv] < 2} {
                ::measure::fail "usage: plots.tcl ?--jobs N? DOC CORNER..."
            }
            ::plots::main $jobs [lindex $::argv 0] [lrange $::argv 1 end]
        }
    } message]} {
        puts stderr "error: $message"
        exit 1
    }
    exit 0
}
