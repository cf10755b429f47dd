# ----------------------------------------------------------------------------
# modelfit.tcl  the Verilog-A model's parameters from block runs
# ----------------------------------------------------------------------------
# Each proc takes the figures that a block deck of benches/model/ prints
# ("name = value") and returns the model's parameters in SI units; the
# equations are those of model/holvane.va. Any missing, garbled or
# unphysical figure is an error: a model is never fitted from a half run.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::modelfit {
    variable pi 3.14159265358979
    # the estimated wire load at x, cwire_x of spice/shaper.spice (the
    # model's c_xw)
    variable wireX 40e-15
}

# "name = value" lines of a run's output to a dict, the value one word or
# none; other lines (a measure's "name = value at= time") are skipped, and a
# name printed twice or a value that is no number is an error
proc ::modelfit::figures {text where} {
    set result [dict create]
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$} $line -> name value]} {
            continue
        }
        if {[dict exists $result $name]} {
            ::measure::fail "$where line $lineNumber: $name printed twice"
        }
        dict set result $name [::measure::number $value "$where line $lineNumber"]
    }
    return $result
}

# the named figures, in order; a missing one is an error
proc ::modelfit::need {figures names where} {
    lmap name $names {
        if {![dict exists $figures $name]} {
            ::measure::fail "$where: no figure $name"
        }
        dict get $figures $name
    }
}

proc ::modelfit::positive {value label where} {
    if {!($value > 0)} {
        ::measure::fail "$where: $label must be positive, found $value"
    }
    return $value
}

proc ::modelfit::notNegative {value label where} {
    if {$value < 0} {
        ::measure::fail "$where: $label must not be negative, found $value"
    }
    return $value
}

# an inverting amplifier A(s) = -A0/(1 + s/wp), from A at a low frequency
# (where |A| is A0) and at a high one (where A is -GBW/(j w)); returns
# A0 and GBW in rad/s. 1/A = -(1 + j w/wp)/A0, so Re(1/A) = -1/A0 and
# Im(1/A) = -w/GBW.
proc ::modelfit::pole {lowRe lowIm highFrequency highRe highIm where} {
    set lowSquare [expr {$lowRe ** 2 + $lowIm ** 2}]
    set highSquare [expr {$highRe ** 2 + $highIm ** 2}]
    if {$lowSquare == 0 || $highSquare == 0} {
        ::measure::fail "$where: zero gain"
    }
    set inverseLowRe [expr {$lowRe / $lowSquare}]
    set inverseHighIm [expr {-$highIm / $highSquare}]
    if {$inverseLowRe >= 0} {
        ::measure::fail "$where: the amplifier does not invert at the low frequency"
    }
    if {$inverseHighIm >= 0} {
        ::measure::fail "$where: the gain does not lag at the high frequency"
    }
    variable pi
    set gain [expr {-1.0 / $inverseLowRe}]
    set bandwidth [expr {-2 * $pi * $highFrequency / $inverseHighIm}]
    list $gain $bandwidth
}

# the amplifier as the model has it: V(p1) = -A0 v/(1 + s tau), tau = A0/GBW,
# behind its output resistance, the real part of its output impedance
proc ::modelfit::amplifier {gain bandwidth outputRe where} {
    positive $outputRe "output resistance" $where
    list [expr {$gain / $bandwidth}] $outputRe
}

# white and 1/f density from the density at two frequencies:
# e^2(f) = e_w^2 + k_f/f
proc ::modelfit::noise {lowFrequency lowDensity highFrequency highDensity where} {
    positive $lowDensity "noise density" $where
    positive $highDensity "noise density" $where
    if {$lowFrequency >= $highFrequency} {
        ::measure::fail "$where: noise frequencies out of order"
    }
    set flicker [expr {($lowDensity - $highDensity)
        / (1.0 / $lowFrequency - 1.0 / $highFrequency)}]
    notNegative $flicker "1/f coefficient (density rises with frequency)" $where
    set white [expr {$highDensity - $flicker / $highFrequency}]
    positive $white "white density" $where
    list $white $flicker
}

# a lossy integrator y = g0/(1 + s tau), from its value near DC (signed) and
# its magnitude at a frequency above its pole
proc ::modelfit::integrator {dc frequency magnitude where} {
    variable pi
    if {$dc == 0} {
        ::measure::fail "$where: no transadmittance at DC"
    }
    positive $magnitude "transadmittance magnitude" $where
    set ratio [expr {abs($dc) / $magnitude}]
    if {$ratio <= 1} {
        ::measure::fail "$where: the transadmittance does not fall with frequency\
            (|y| at DC over |y| at $frequency Hz is $ratio)"
    }
    list $dc [expr {sqrt($ratio ** 2 - 1) / (2 * $pi * $frequency)}]
}

# the feedback cell in one range, from fb_block.sp
proc ::modelfit::feedback {figures where} {
    lassign [need $figures {vref_fb g_f isat_p isat_n c_f c_out c_inport in_f} $where] \
        vref gf isatP isatN cf cout cinport noise
    positive $gf "g_f" $where
    positive $isatP "isat_p" $where
    positive $isatN "isat_n" $where
    positive $cf "c_f" $where
    notNegative $noise "in_f" $where
    dict create vref_fb $vref g_f $gf isat_p $isatP isat_n $isatN c_f $cf \
        c_fg [notNegative [expr {$cout - $cf}] "load on out less C_f" $where] \
        c_fx [notNegative [expr {$cinport - $cf}] "load on in less C_f" $where] \
        in_f $noise
}

# the preamplifier, from pre_block.sp; C_f from the feedback cell
proc ::modelfit::preamp {figures cf where} {
    lassign [need $figures {vin0 a_re_lo a_im_lo a_re_hi a_im_hi c_in_all
        z_re_hi en2_lo en2_hi} $where] \
        vin0 lowRe lowIm highRe highIm cinAll outputRe lowNoise highNoise
    lassign [pole $lowRe $lowIm 1e7 $highRe $highIm $where] gain bandwidth
    # pre is the follower's source, its output impedance inductive: the
    # model puts at pre only the wire and the loads it has in the channel
    lassign [amplifier $gain $bandwidth $outputRe $where] tau r
    lassign [noise 1e6 $lowNoise 1e7 $highNoise $where] white flicker
    dict create vin0 $vin0 a0_pre $gain tau_pre $tau r_pre $r \
        c_in [notNegative [expr {$cinAll - $cf}] "load on in less C_f" $where] \
        e_w2 $white k_f $flicker
}

# the shaper's passives and amplifier, from shaper_block.sp
proc ::modelfit::shaper {figures where} {
    lassign [need $figures {vref_sh r1 r2 c2 a_re_lo a_im_lo a_re_hi a_im_hi
        c_vg z_re_hi} $where] \
        vref r1 r2 c2 lowRe lowIm highRe highIm cvg outputRe
    positive $r1 "R1" $where
    positive $r2 "R2" $where
    positive $c2 "C2" $where
    # the gain is measured with the amplifier's loads in the channel, so the
    # model adds at sh only C2 and R2
    lassign [pole $lowRe $lowIm 1e7 $highRe $highIm $where] gain bandwidth
    lassign [amplifier $gain $bandwidth $outputRe $where] tau r
    dict create vref_sh $vref r1 $r1 r2 $r2 c2 $c2 \
        c_vg [notNegative $cvg "c_vg" $where] a0_sh $gain tau_sh $tau r_sh $r
}

# the buffer, from buf_block.sp
proc ::modelfit::buffer {figures where} {
    lassign [need $figures {vout0 a_buf b_buf r_buf} $where] level gain bow resistance
    positive $gain "buffer gain" $where
    positive $resistance "buffer output resistance" $where
    dict create vout0 $level a_buf $gain b_buf $bow r_buf $resistance
}

# the baseline holder, from blh_block.sp at 0.1 Hz and 1 kHz
proc ::modelfit::holder {figures where} {
    lassign [need $figures {y_dc y_mag} $where] dc magnitude
    lassign [integrator $dc 1e3 $magnitude $where] g tau
    dict create g_blh $g tau_blh $tau
}

# the .model card of model/holvane.va: ranges 0 to 3 of the feedback cell,
# the other blocks once
proc ::modelfit::card {name range ranges preamp shaper buffer holder} {
    if {[llength $ranges] != 4} {
        ::measure::fail "card: four ranges of the feedback cell needed, [llength $ranges] given"
    }
    set first [lindex $ranges 0]
    set parameters [dict create range $range ncopy 10 \
        c_f [dict get $first c_f] c_fg [dict get $first c_fg] \
        c_fx [dict get $first c_fx] vref_fb [dict get $first vref_fb]]
    set index 0
    foreach cell $ranges {
        foreach key {g_f isat_p isat_n in_f} {
            dict set parameters $key$index [dict get $cell $key]
        }
        incr index
    }
    foreach key {vin0 a0_pre tau_pre r_pre c_in e_w2 k_f} {
        dict set parameters $key [dict get $preamp $key]
    }
    foreach key {vref_sh r1 r2 c2 c_vg a0_sh tau_sh r_sh} {
        dict set parameters $key [dict get $shaper $key]
    }
    dict for {key value} $buffer {dict set parameters $key $value}
    dict for {key value} $holder {dict set parameters $key $value}
    set text ".model $name holvane_model"
    dict for {key value} $parameters {
        append text "\n+ $key=[format %.8g $value]"
    }
    return $text
}

# percent error of a model figure against the transistors'
proc ::modelfit::errorPct {model transistors where} {
    if {$transistors == 0} {
        ::measure::fail "$where: the transistors' figure is zero"
    }
    expr {abs($model - $transistors) / abs($transistors) * 100.0}
}

# the worst of {label value ...}: the largest value, with its label
proc ::modelfit::worst {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        ::measure::fail "worst: label and value pairs needed, got [llength $pairs] words"
    }
    set worstLabel ""
    foreach {label value} $pairs {
        if {$worstLabel eq "" || $value > $worstValue} {
            set worstLabel $label
            set worstValue $value
        }
    }
    list $worstLabel $worstValue
}
