# ----------------------------------------------------------------------------
# core.tcl  layout of the Holvane core: feedback transconductor and preamplifier
# ----------------------------------------------------------------------------
# Run by `make layout` in Magic's batch mode from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# It writes build/layout/feedback.mag and preamp.mag with their generated
# device cells. Devices come from Magic's SKY130 generators; this script only
# places them in rows and wires them.
#
# Wiring plan, the same in both cells. Devices stand in rows. An NMOS row has
# its gate contacts on top, and its source and drain contacts drop in metal 1
# to a channel of metal-2 tracks below it, one track a net. A PMOS row is the
# mirror image: gates below, a channel above. Gates rise or fall in metal 1 to
# a gate channel between the rows. Each net that lives in more than one
# channel has a vertical metal-3 spine with a via at each of its tracks:
# ports at the right, where they are labelled, inner nets amid their devices.
#
# Matching: the feedback pair is one strip D A B B A D (common centroid,
# dummies shorted to their own drain, so that LVS drops them) in its own
# guard ring; each 4:1 PMOS mirror is D D O D D, its output amid its diode's
# fingers; the input device stands in its own ring on wide straps.
#
# Every size is in the tables below; all placement follows from them.

# ----------------------------------------------------------------------------
# sizes: w per finger (um), l (um), fingers. The schematics give W in total.
# ----------------------------------------------------------------------------
# feedback (xschem/feedback.sch)
set size(fb,pair) {w 2 l 2 nf 2}   ;# Ma, Mb: W=4 each, two fingers each, ABBA
set size(fb,Mt)   {w 1 l 8 nf 1}   ;# tail
set size(fb,Md)   {w 4 l 2 nf 4}   ;# Mda, Mdb: PMOS mirror diodes, 4 fingers
set size(fb,Mo)   {w 4 l 2 nf 1}   ;# Moa, Mob: mirror outputs, 1 finger, 4:1
set size(fb,Mn)   {w 4 l 2 nf 1}   ;# Mnd, Mno: NMOS mirror, one shared diffusion
set size(fb,Mnc)  {w 2 l 0.5 nf 1} ;# output cascode
set size(fb,Cf)   {w 4.85 l 4.85}  ;# C_f, one 50 fF MIM unit

# preamp (xschem/preamp.sch)
set size(pa,Min)    {w 20 l 0.36 nf 24}  ;# input device, W=480, sources outermost
set size(pa,Mcn)    {w 10 l 0.15 nf 12}  ;# NMOS cascode, W=120
set size(pa,Mbn)    {w 10 l 0.5 nf 4}    ;# NMOS booster, W=40 (lvt)
set size(pa,Mbnl)   {w 1.5 l 1 nf 1}     ;# its load (pfet lvt)
set size(pa,Mld)    {w 10 l 1 nf 9}      ;# PMOS load, W=90 (lvt)
set size(pa,Mcp)    {w 10 l 0.35 nf 9}   ;# PMOS cascode, W=90 (lvt)
set size(pa,Mbp)    {w 4 l 0.5 nf 1}     ;# PMOS booster, common gate (lvt)
set size(pa,Mbpd)   {w 1 l 1 nf 1}       ;# Mbpd, Mbpm: 1:1 NMOS mirror, one diffusion
set size(pa,Mbpl)   {w 1.5 l 2.5 nf 1}   ;# booster output load (pfet lvt)
set size(pa,Mrep)   {w 4 l 0.5 nf 1}     ;# replica of Mbp (lvt)
set size(pa,Mrs)    {w 1 l 2.5 nf 1}     ;# replica sink
set size(pa,Mcg)    {w 10 l 10 nf 1}     ;# gate filter capacitor (pfet lvt)
set size(pa,Mref)   {w 9 l 1 nf 1}       ;# ib diode (lvt)
set size(pa,Mpn)    {w 3.6 l 1 nf 1}     ;# vbn branch (lvt)
set size(pa,Mnd)    {w 2 l 1 nf 1}       ;# vbn diode
set size(pa,Mfol)   {w 10 l 0.6 nf 6}    ;# follower, native 3.3 V, W=60
set size(pa,Mfs)    {w 7 l 1 nf 1}       ;# follower sink
set size(pa,Mcf)    {w 15 l 20 nf 2}     ;# vbp filter capacitor, W=30 (pfet)
set size(pa,Mstart) {w 0.42 l 4 nf 1}    ;# start-up assist
# poly resistors, 0.35 um wide, an even number of equal segments in series,
# about as tall as the input device (each segment adds a contact head of
# about 590 ohm, some 2 % of each resistor here)
set size(pa,Rrep)   {l 21.5 nx 6}        ;# L=129
set size(pa,Rg)     {l 21.5 nx 10}       ;# L=215
set size(pa,Rf)     {l 22.5 nx 24}       ;# L=540

# ----------------------------------------------------------------------------
# drawing rules used by the wiring (um)
# ----------------------------------------------------------------------------
set rule(gap)     0.6    ;# between device boxes in a row
set rule(ringin)  0.4    ;# device box to guard ring
set rule(ringw)   0.17   ;# guard ring diffusion width
set rule(track)   0.32   ;# metal-2 track width
set rule(pitch)   0.6    ;# track pitch
set rule(spine)   0.4    ;# metal-3 spine width
set rule(spitch)  0.8    ;# spine pitch
set rule(chgap)   0.8    ;# ring or device box to the nearest track

# ----------------------------------------------------------------------------
# units and primitives (Magic internal unit = 5 nm)
# ----------------------------------------------------------------------------
proc i {um} {expr {int(round($um / 0.005))}}
proc u {in} {expr {$in * 0.005}}

proc rect {layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}

# vias centred at x y, with the metal enclosures the rules ask for
proc via1 {x y} {
    rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
    rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc via3 {x y} {
    rect m3 [expr {$x-0.26}] [expr {$y-0.26}] [expr {$x+0.26}] [expr {$y+0.26}]
    rect m4 [expr {$x-0.26}] [expr {$y-0.26}] [expr {$x+0.26}] [expr {$y+0.26}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# ----------------------------------------------------------------------------
# generated devices
# ----------------------------------------------------------------------------
# mkdev makes (once) a generator cell and reads back its geometry from the
# written .mag: finger gates, source/drain contact columns, gate pads, box.
proc mkdev {type args} {
    global devcache
    set key [list $type {*}$args]
    if {[info exists devcache($key)]} {return $devcache($key)}
    set g [magic::gencell_makecell sky130::$type {*}$args]
    catch {writeall force $g}
    set f [open $g.mag]
    set layer ""
    set rects {}
    foreach line [split [read $f] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend rects $layer [u $a] [u $b] [u $c] [u $d]
        }
    }
    close $f
    set bx1 1e9; set by1 1e9; set bx2 -1e9; set by2 -1e9
    set gates {}; set mcon {}
    foreach {layer x1 y1 x2 y2} $rects {
        if {$layer eq "checkpaint"} continue
        set bx1 [expr {min($bx1,$x1)}]; set by1 [expr {min($by1,$y1)}]
        set bx2 [expr {max($bx2,$x2)}]; set by2 [expr {max($by2,$y2)}]
        if {[regexp {mos} $layer]} {lappend gates [list $x1 $y1 $x2 $y2]}
        if {$layer eq "viali"} {lappend mcon [list $x1 $y1 $x2 $y2]}
    }
    set d [dict create cell $g box [list $bx1 $by1 $bx2 $by2] rects $rects]
    if {[string match *res_* $type]} {
        # resistor segments: the contact heads above and below each body
        set top {}; set bot {}
        foreach m $mcon {
            if {[lindex $m 1] + [lindex $m 3] > 0} {lappend top $m} else {lappend bot $m}
        }
        dict set d top [lsort -real -index 0 $top]
        dict set d bot [lsort -real -index 0 $bot]
    }
    if {[llength $gates]} {
        set gates [lsort -real -index 0 $gates]
        set gy1 [lindex $gates 0 1]; set gy2 [lindex $gates 0 3]
        set sd {}; set pads {}
        foreach m $mcon {
            lassign $m x1 y1 x2 y2
            set yc [expr {($y1+$y2)/2.0}]
            if {$yc > $gy1 && $yc < $gy2} {
                lappend sd [expr {($x1+$x2)/2.0}]
            } else {
                lappend pads $m
            }
        }
        dict set d gates $gates
        dict set d diff [list $gy1 $gy2]
        dict set d sd [lsort -real $sd]
        dict set d pads [lsort -real -index 0 $pads]
    }
    set devcache($key) $d
    return $d
}

# put places device d with its box's lower-left corner at x y; returns the
# geometry moved to where it now stands, with its instance name
proc put {name d x y} {
    global dev
    lassign [dict get $d box] bx1 by1 bx2 by2
    set ox [expr {$x - $bx1}]; set oy [expr {$y - $by1}]
    box values 0 0 0 0
    getcell [dict get $d cell] child 0 0 parent [i $ox] [i $oy]
    identify $name
    set p [dict create name $name]
    dict set p box [list $x $y [expr {$ox+$bx2}] [expr {$oy+$by2}]]
    if {[dict exists $d gates]} {
        dict set p gates [lmap g [dict get $d gates] {
            lassign $g a b c e
            list [expr {$a+$ox}] [expr {$b+$oy}] [expr {$c+$ox}] [expr {$e+$oy}]
        }]
        dict set p diff [lmap v [dict get $d diff] {expr {$v+$oy}}]
        dict set p sd [lmap v [dict get $d sd] {expr {$v+$ox}}]
    }
    foreach key {pads top bot} {
        if {![dict exists $d $key]} continue
        dict set p $key [lmap g [dict get $d $key] {
            lassign $g a b c e
            list [expr {$a+$ox}] [expr {$b+$oy}] [expr {$c+$ox}] [expr {$e+$oy}]
        }]
    }
    dict set p origin [list $ox $oy]
    dict set p src $d
    set dev($name) $p
    return $p
}

proc boxof {name} {global dev; dict get $dev($name) box}
proc width {d} {lassign [dict get $d box] a b c e; expr {$c-$a}}
proc height {d} {lassign [dict get $d box] a b c e; expr {$e-$b}}

# union of the boxes of placed devices
proc unionbox {names} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach n $names {
        lassign [boxof $n] a b c e
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$e)}]
    }
    list $x1 $y1 $x2 $y2
}

# ----------------------------------------------------------------------------
# channels, tracks and spines
# ----------------------------------------------------------------------------
# A channel is a list of nets, one track each, stacked from y0 in direction
# dir (+1 up, -1 down); wide names nets whose tracks are wider than usual.
proc channel {ch y0 dir nets {wide {}}} {
    global chan rule
    set space [expr {$rule(pitch) - $rule(track)}]
    set ys {}; set ws {}
    set y $y0; set last 0
    foreach net $nets {
        set w [expr {[dict exists $wide $net] ? [dict get $wide $net] : $rule(track)}]
        if {[llength $ys]} {set y [expr {$y + $dir*($last/2.0 + $space + $w/2.0)}]}
        lappend ys $y; lappend ws $w
        set last $w
    }
    set chan($ch) [dict create y0 $y0 dir $dir nets $nets ys $ys ws $ws \
        end [expr {$y + $dir*$last/2.0}]]
}
proc trackk {ch net} {
    global chan
    set k [lsearch -exact [dict get $chan($ch) nets] $net]
    if {$k < 0} {error "net $net has no track in channel $ch"}
    return $k
}
proc tracky {ch net} {global chan; lindex [dict get $chan($ch) ys] [trackk $ch $net]}
proc trackw {ch net} {global chan; lindex [dict get $chan($ch) ws] [trackk $ch $net]}
# the far edge of a channel's last track
proc chanend {ch} {global chan; dict get $chan($ch) end}
# note that a track reaches x
proc reach {ch net x} {
    global span
    if {[info exists span($ch,$net)]} {
        lassign $span($ch,$net) a b
        set span($ch,$net) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
    } else {
        set span($ch,$net) [list $x $x]
    }
}
# a metal-1 strap of width sw from (x, y) to the net's track, with its vias
# (a column of them on a wide track)
proc strap {x y ch net {sw 0.26}} {
    set ty [tracky $ch $net]
    set tw [trackw $ch $net]
    set h [expr {$sw/2.0}]
    set n [expr {max(1, int(($tw - 0.32)/0.5) + 1)}]
    set y0 [expr {$ty - ($n-1)*0.25}]
    set ylo [expr {min($y, $y0)}]; set yhi [expr {max($y, $y0 + ($n-1)*0.5)}]
    rect m1 [expr {$x-$h}] $ylo [expr {$x+$h}] $yhi
    for {set k 0} {$k < $n} {incr k} {via1 $x [expr {$y0 + $k*0.5}]}
    reach $ch $net $x
}

# source and drain: nets lists one net per contact column, left to right
proc sd {name ch nets {sw 0.26}} {
    global dev
    set p $dev($name)
    lassign [dict get $p diff] dy1 dy2
    set ym [expr {($dy1+$dy2)/2.0}]
    foreach x [dict get $p sd] net $nets {
        if {$net eq ""} {error "$name: [llength [dict get $p sd]] contacts"}
        if {$net ne "-"} {strap $x $ym $ch $net $sw}
    }
}

# gates: one net per finger; a run of fingers on one net gets a metal-1 bar
# over its pads and one strap to its track
proc gates {name ch nets} {
    global dev
    set p $dev($name)
    set pads [dict get $p pads]
    if {[llength $pads] != [llength $nets]} {error "$name: [llength $pads] gate pads, [llength $nets] nets"}
    lassign [dict get $p diff] dy1 dy2
    set k 0
    while {$k < [llength $nets]} {
        set net [lindex $nets $k]
        set j $k
        while {$j+1 < [llength $nets] && [lindex $nets $j+1] eq $net} {incr j}
        set x1 [expr {[lindex $pads $k 0] - 0.06}]
        set x2 [expr {[lindex $pads $j 2] + 0.06}]
        set py1 [lindex $pads $k 1]; set py2 [lindex $pads $k 3]
        if {$py1 > $dy2} {
            # pads above the diffusion: the bar grows upwards
            set y1 [expr {$py1-0.03}]; set y2 [expr {$y1+0.32}]; set ys $y2
        } else {
            set y2 [expr {$py2+0.03}]; set y1 [expr {$y2-0.32}]; set ys $y1
        }
        rect m1 $x1 $y1 $x2 $y2
        if {$net ne "-"} {strap [expr {($x1+$x2)/2.0}] $ys $ch $net}
        set k [expr {$j+1}]
    }
}

# ties finger k's gate pad to contact column c in metal 1 (a dummy's gate
# to its own diffusion, so that the dummy is shorted)
proc tie {name k c} {
    global dev
    set p $dev($name)
    lassign [lindex [dict get $p pads] $k] px1 py1 px2 py2
    lassign [dict get $p diff] dy1 dy2
    set x [lindex [dict get $p sd] $c]
    if {$py1 > $dy2} {
        rect m1 [expr {$x-0.115}] [expr {$dy2-0.1}] [expr {$x+0.115}] [expr {$py2+0.03}]
    } else {
        rect m1 [expr {$x-0.115}] [expr {$py1-0.03}] [expr {$x+0.115}] [expr {$dy1+0.1}]
    }
    rect m1 [expr {min($x-0.115,$px1-0.06)}] [expr {$py1-0.03}] [expr {max($x+0.115,$px2+0.06)}] [expr {$py2+0.03}]
}

# a resistor of an even number of segments in series: neighbours joined in
# metal 1 at alternate ends, both terminals at one end (side t or b),
# strapped to channel ch
proc rseries {name side ch neta netb} {
    global dev
    set p $dev($name)
    set top [dict get $p top]; set bot [dict get $p bot]
    set n [llength $top]
    if {$n % 2} {error "$name: $n segments, an even number is needed"}
    for {set k 0} {$k < $n-1} {incr k} {
        set heads [expr {($k % 2 == 0) == ($side eq "t") ? $bot : $top}]
        lassign [lindex $heads $k] x1 y1
        lassign [lindex $heads $k+1] - - x2 y2
        rect m1 [expr {$x1-0.03}] [expr {$y1-0.06}] [expr {$x2+0.03}] [expr {$y2+0.06}]
    }
    set heads [expr {$side eq "t" ? $top : $bot}]
    foreach k [list 0 [expr {$n-1}]] net [list $neta $netb] {
        lassign [lindex $heads $k] x1 y1 x2 y2
        strap [expr {($x1+$x2)/2.0}] [expr {$side eq "t" ? $y2 : $y1}] $ch $net
    }
}

# alternating source and drain nets over nf fingers, a first
proc alt {nf a b} {
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} {lappend nets [expr {$k % 2 ? $b : $a}]}
    return $nets
}
# one net for each of nf fingers
proc same {nf net} {lrepeat $nf $net}
# a device of the size table on one gate net, its contacts alternating a b;
# div splits its fingers over that many drawn pieces
proc fingers {name key ch gch gnet a b {div 1}} {
    global size
    set nf [expr {[dict get $size($key) nf] / $div}]
    sd $name $ch [alt $nf $a $b]
    gates $name $gch [same $nf $gnet]
}

# guard ring of tap diffusion around a box, with a metal-1 left side that
# straps to the net's track; type p (substrate tap) or n (well tap)
proc ring {box type ch net} {
    global rule
    lassign $box bx1 by1 bx2 by2
    set m $rule(ringin); set w $rule(ringw)
    set x1 [expr {$bx1-$m-$w}]; set y1 [expr {$by1-$m-$w}]
    set x2 [expr {$bx2+$m+$w}]; set y2 [expr {$by2+$m+$w}]
    set tap [expr {$type eq "p" ? "psd" : "nsd"}]
    set con [expr {$type eq "p" ? "psc" : "nsc"}]
    foreach {a b c e} [list $x1 $y1 $x2 [expr {$y1+$w}] $x1 [expr {$y2-$w}] $x2 $y2 \
                            $x1 $y1 [expr {$x1+$w}] $y2 [expr {$x2-$w}] $y1 $x2 $y2] {
        rect $tap $a $b $c $e
        rect li $a $b $c $e
    }
    # contacts, clear of the corners
    set c 0.5
    rect $con [expr {$x1+$c}] $y1 [expr {$x2-$c}] [expr {$y1+$w}]
    rect $con [expr {$x1+$c}] [expr {$y2-$w}] [expr {$x2-$c}] $y2
    rect $con $x1 [expr {$y1+$c}] [expr {$x1+$w}] [expr {$y2-$c}]
    rect $con [expr {$x2-$w}] [expr {$y1+$c}] $x2 [expr {$y2-$c}]
    # metal 1 on the left side
    set xc [expr {$x1+$w/2.0}]
    rect mcon $x1 [expr {$y1+$c}] [expr {$x1+$w}] [expr {$y2-$c}]
    rect m1 [expr {$xc-0.115}] [expr {$y1+$c-0.06}] [expr {$xc+0.115}] [expr {$y2-$c+0.06}]
    if {$type eq "n"} {
        rect nwell [expr {$x1-0.18}] [expr {$y1-0.18}] [expr {$x2+0.18}] [expr {$y2+0.18}]
    }
    strap $xc [expr {($y1+$y2)/2.0}] $ch $net
    list $x1 $y1 $x2 $y2
}

# draws every track (metal 2) from its first to its last reach, and every
# spine (metal 3) with a via at each track of its net
proc finish {spines} {
    global span chan rule
    # a spine at x "auto" stands near the middle of its net's tracks, so that
    # they stay short; such spines keep a pitch from each other and from the rest
    set fixed {}; set want {}
    foreach {net x} $spines {
        if {$x ne "auto"} {lappend fixed $x; continue}
        set a 1e9; set b -1e9
        foreach key [array names span -glob *,$net] {
            lassign $span($key) p q
            set a [expr {min($a,$p)}]; set b [expr {max($b,$q)}]
        }
        if {$a > $b} {error "spine $net meets no track"}
        lappend want [list $net [expr {($a+$b)/2.0}]]
    }
    set placed $fixed
    set auto {}
    foreach w [lsort -real -index 1 $want] {
        lassign $w net x
        set clash 1
        for {set k 0} {$clash} {incr k} {
            # try x, then to the right and left by whole pitches
            set d [expr {($k+1)/2 * $rule(spitch) * ($k % 2 ? 1 : -1)}]
            set xt [expr {$x + $d}]
            set clash 0
            foreach y $placed {if {abs($xt-$y) < $rule(spitch) - 1e-6} {set clash 1; break}}
        }
        lappend placed $xt
        dict set auto $net $xt
    }
    set resolved {}
    foreach {net x} $spines {
        lappend resolved $net [expr {$x eq "auto" ? [dict get $auto $net] : $x}]
    }
    set spines $resolved
    foreach {net x} $spines {
        foreach ch [array names chan] {
            if {[lsearch -exact [dict get $chan($ch) nets] $net] >= 0 && [info exists span($ch,$net)]} {
                reach $ch $net $x
            }
        }
    }
    foreach key [array names span] {
        lassign [split $key ,] ch net
        lassign $span($key) a b
        set y [tracky $ch $net]
        set h [expr {[trackw $ch $net]/2.0}]
        rect m2 [expr {$a-0.16}] [expr {$y-$h}] [expr {$b+0.16}] [expr {$y+$h}]
    }
    foreach {net x} $spines {
        set ys {}
        foreach ch [array names chan] {
            if {[info exists span($ch,$net)]} {
                set y [tracky $ch $net]
                via2 $x $y
                lappend ys $y
            }
        }
        if {![llength $ys]} {error "spine $net meets no track"}
        set h [expr {$rule(spine)/2.0}]
        set ys [lsort -real $ys]
        # at least 1 um long, for the metal-3 minimum area
        set y1 [expr {[lindex $ys 0]-0.2}]; set y2 [expr {[lindex $ys end]+0.2}]
        if {$y2-$y1 < 1.0} {set y2 [expr {$y1+1.0}]}
        rect m3 [expr {$x-$h}] $y1 [expr {$x+$h}] $y2
    }
    return $spines
}

# a port label on metal 3 at x y, in the schematic's port order
proc pin {net index x y} {
    box values [i [expr {$x-0.2}]] [i [expr {$y-0.2}]] [i [expr {$x+0.2}]] [i [expr {$y+0.2}]]
    label $net c metal3
    port make $index
}

proc newcell {name} {
    global dev span chan
    array unset dev; array unset span; array unset chan
    load $name
    box values 0 0 0 0
}

# ----------------------------------------------------------------------------
# feedback: in out vref vbt vdd vss
# ----------------------------------------------------------------------------
proc draw_feedback {} {
    global size rule dev
    newcell feedback

    dict with size(fb,pair) {}
    # pair strip, ABBA between two dummies: fingers D A B B A D
    set pair [mkdev sky130_fd_pr__nfet_01v8_lvt w $w l $l nf [expr {2*$nf+2}] guard 0 topc 1 botc 0]
    if {$nf != 2} {error "the ABBA strip is written for two fingers a device"}
    dict with size(fb,Mt) {}
    set mt [mkdev sky130_fd_pr__nfet_01v8 w $w l $l nf $nf guard 0 topc 1 botc 0]
    dict with size(fb,Mn) {}
    if {$nf != 1} {error "the NMOS mirror's shared diffusion is written for one finger a device"}
    set mn [mkdev sky130_fd_pr__nfet_01v8_lvt w $w l $l nf [expr {2*$nf}] guard 0 topc 1 botc 0]
    dict with size(fb,Mnc) {}
    set mnc [mkdev sky130_fd_pr__nfet_01v8 w $w l $l nf $nf guard 0 topc 1 botc 0]
    dict with size(fb,Md) {}
    if {$nf % 2} {error "the mirror diodes are split in two halves: nf must be even"}
    set md [mkdev sky130_fd_pr__pfet_01v8 w $w l $l nf [expr {$nf/2}] guard 0 topc 0 botc 1]
    dict with size(fb,Mo) {}
    set mo [mkdev sky130_fd_pr__pfet_01v8 w $w l $l nf $nf guard 0 topc 0 botc 1]
    dict with size(fb,Cf) {}
    set cf [mkdev sky130_fd_pr__cap_mim_m3_1 w $w l $l]

    # NMOS channel: sources and drains of the NMOS row
    set nch {vss tail da db nb nc in}
    set ngate {out vref vbt nb}
    set pgate {da db}
    set pch {in nb db da vdd}
    set ringspan [expr {$rule(ringin)+$rule(ringw)}]

    # NMOS row: bottom of the device boxes
    set ny [expr {([llength $nch]-1)*$rule(pitch) + $rule(track)/2.0 + $rule(chgap) + $ringspan}]
    channel n [expr {$ny - $ringspan - $rule(chgap)}] -1 $nch
    set x [expr {$ringspan + 0.6}]
    put Mp $pair $x $ny
    set x [expr {$x + [width $pair] + 2*$ringspan + $rule(gap)}]
    put Mt $mt $x $ny
    set x [expr {$x + [width $mt] + $rule(gap)}]
    put Mn $mn $x $ny
    set x [expr {$x + [width $mn] + $rule(gap)}]
    put Mnc $mnc $x $ny
    set nright [expr {$x + [width $mnc]}]

    set nrows [unionbox {Mp Mt Mn Mnc}]
    set gy [expr {[lindex $nrows 3] + $ringspan + $rule(chgap)}]
    channel g $gy 1 [concat $ngate $pgate]

    # PMOS row: top of the device boxes
    set gtop [chanend g]
    set ph [expr {max([height $md], [height $mo])}]
    set py [expr {$gtop + $rule(chgap) + $ringspan + 0.18}]
    set x [expr {$ringspan + 0.6 + 0.18}]
    foreach n {MdbL Mob MdbR MdaL Moa MdaR} d [list $md $mo $md $md $mo $md] {
        put $n $d $x [expr {$py + $ph - [height $d]}]
        set x [expr {$x + [width $d] + $rule(gap)}]
    }
    set prows [unionbox {MdbL Mob MdbR MdaL Moa MdaR}]
    channel p [expr {[lindex $prows 3] + $ringspan + 0.18 + $rule(chgap)}] 1 $pch

    # guard rings: the pair alone, the other NMOS, the PMOS mirrors in one well
    ring [boxof Mp] p n vss
    ring [unionbox {Mt Mn Mnc}] p n vss
    ring $prows n p vdd

    # pair: contacts da | tail db tail | da around the dummies' da ends
    sd Mp n {da da tail db tail da da}
    gates Mp g {- out vref vref out -}
    tie Mp 0 0
    tie Mp 5 6
    fingers Mt fb,Mt n g vbt tail vss
    sd Mn n {nb vss nc}
    gates Mn g {nb nb}
    fingers Mnc fb,Mnc n g vbt in nc
    foreach n {MdbL MdbR} {fingers $n fb,Md p g db vdd db 2}
    foreach n {MdaL MdaR} {fingers $n fb,Md p g da vdd da 2}
    fingers Mob fb,Mo p g db vdd nb
    fingers Moa fb,Mo p g da vdd in

    # port spines right of both rows, `in` last against the MIM's bottom
    # plate; the mirror nets' spines amid their devices
    set right [expr {max($nright, [lindex $prows 2]) + $ringspan + 1.0}]
    set spines {}
    set k 0
    foreach net {vss vbt vref out vdd in} {
        lappend spines $net [expr {$right + $k*$rule(spitch)}]
        incr k
    }
    foreach net {nb db da} {lappend spines $net auto}
    array set sx [finish $spines]

    # C_f: bottom plate (metal 3) on the `in` spine, top plate (metal 4)
    # over to a via on the `out` spine
    lassign [dict get $cf box] cx1 cy1 cx2 cy2
    set cfx [expr {$sx(in) + $rule(spine)/2.0 - 0.1}]
    set cfy [tracky g out]
    put Cf $cf $cfx [expr {$cfy - ($cy2-$cy1)/2.0}]
    set tp [mimtop Cf]
    lassign $tp tx1 ty1 tx2 ty2
    set ty [expr {($ty1+$ty2)/2.0}]
    rect m4 [expr {$sx(out)-0.26}] [expr {$ty-0.5}] [expr {$tx1+1.0}] [expr {$ty+0.5}]
    via3 $sx(out) $ty
    rect m3 [expr {$sx(out)-0.2}] [expr {min($ty,[tracky g out])}] [expr {$sx(out)+0.2}] [expr {max($ty,[tracky g out])}]

    foreach net {in out vref vbt vdd vss} idx {1 2 3 4 5 6} {
        set ch [expr {$net in {vdd in} ? "p" : "g"}]
        if {$net eq "vss"} {set ch n}
        pin $net $idx $sx($net) [tracky $ch $net]
    }
}

# ----------------------------------------------------------------------------
# preamp: in pre ib vdd vss
# ----------------------------------------------------------------------------
proc mos {type key args} {
    global size
    dict with size($key) {}
    mkdev $type w $w l $l nf $nf guard 0 {*}$args
}

# places devices left to right from x with their box bottoms (edge b) or tops
# (edge t) at y; returns the x after the last
proc row {x y edge names devs {gaps {}}} {
    global rule
    foreach n $names d $devs {
        set yy [expr {$edge eq "b" ? $y : $y - [height $d]}]
        put $n $d $x $yy
        set g [expr {[dict exists $gaps $n] ? [dict get $gaps $n] : $rule(gap)}]
        set x [expr {$x + [width $d] + $g}]
    }
    return $x
}

proc draw_preamp {} {
    global size rule dev
    newcell preamp
    set ringspan [expr {$rule(ringin)+$rule(ringw)}]
    set N {topc 1 botc 0}
    set P {topc 0 botc 1}
    set n18 sky130_fd_pr__nfet_01v8
    set p18 sky130_fd_pr__pfet_01v8
    # pitch stretched so that one row of gate contacts fits at l = 0.15
    set Mcn [mos $n18 pa,Mcn {*}$N min_allc 0 min_effl 0.25]
    set Min [mos $n18 pa,Min {*}$N]
    set Mbn [mos ${n18}_lvt pa,Mbn {*}$N]
    set Mfol [mos sky130_fd_pr__nfet_03v3_nvt pa,Mfol {*}$N]
    set Mfs [mos $n18 pa,Mfs {*}$N]
    set Mnd [mos $n18 pa,Mnd {*}$N]
    set Mrs [mos $n18 pa,Mrs {*}$N]
    dict with size(pa,Mbpd) {}
    set Mbpx [mkdev $n18 w $w l $l nf [expr {2*$nf}] guard 0 {*}$N]
    set Mstart [mos $n18 pa,Mstart {*}$N]
    set Mld [mos ${p18}_lvt pa,Mld {*}$P]
    set Mcp [mos ${p18}_lvt pa,Mcp {*}$P]
    set Mbnl [mos ${p18}_lvt pa,Mbnl {*}$P]
    set Mbp [mos ${p18}_lvt pa,Mbp {*}$P]
    set Mbpl [mos ${p18}_lvt pa,Mbpl {*}$P]
    set Mrep [mos ${p18}_lvt pa,Mrep {*}$P]
    set Mref [mos ${p18}_lvt pa,Mref {*}$P]
    set Mpn [mos ${p18}_lvt pa,Mpn {*}$P]
    set Mcg [mos ${p18}_lvt pa,Mcg {*}$P]
    set Mcf [mos $p18 pa,Mcf {*}$P]
    foreach r {Rrep Rg Rf} {
        dict with size(pa,$r) {}
        set $r [mkdev sky130_fd_pr__res_high_po_0p35 l $l nx $nx]
    }

    # NMOS row: the input device in its ring, the other NMOS in a second,
    # then the resistors (their own substrate rings); all drop to channel n,
    # where the input device's tracks are wide
    channel n 0.5 1 {in vss n1 pc g2 nbp g4 vgr vbn pre vdd rep vgb vbp ib} {vss 1.0 n1 1.0}
    set ny [expr {[chanend n] + $rule(chgap) + $ringspan}]
    set x [expr {$ringspan + 0.6}]
    put Min $Min $x $ny
    set x [expr {$x + [width $Min] + 2*$ringspan + $rule(gap)}]
    # the native follower keeps 1 um from thin-oxide devices
    set nrest {Mcn Mbn Mfol Mfs Mnd Mrs Mbpx Mstart}
    set x [row $x $ny b $nrest [list $Mcn $Mbn $Mfol $Mfs $Mnd $Mrs $Mbpx $Mstart] {Mbn 1.0 Mfol 1.0}]
    set x [expr {$x + $ringspan + 0.4}]
    row $x [expr {$ny - $ringspan}] b {Rrep Rg Rf} [list $Rrep $Rg $Rf]
    set nbox [unionbox [concat Min $nrest Rrep Rg Rf]]

    # gate channel: NMOS gates in its lower tracks, PMOS gates in its upper.
    # The input's neighbours are quiet (n1, vbn), far from pc and g2. vbp,
    # high-impedance behind Rf, lies between ib and the well's edge, far from
    # g4: 7.5 fF between them made a 150 kHz peak in the gain.
    channel g [expr {[lindex $nbox 3] + $ringspan + $rule(chgap)}] 1 \
        {in n1 vbn g2 nbp pc pre g4 vgr vgb ib vbp}
    # PMOS row, in one well and ring, with the two gate capacitors
    set pnames {Mld Mcp Mbnl Mbp Mbpl Mrep Mref Mpn Mcg Mcf}
    set pdevs [list $Mld $Mcp $Mbnl $Mbp $Mbpl $Mrep $Mref $Mpn $Mcg $Mcf]
    set py [expr {[chanend g] + $rule(chgap) + $ringspan + 0.18}]
    row [expr {$ringspan + 0.78}] $py b $pnames $pdevs
    set pbox [unionbox $pnames]
    channel p [expr {[lindex $pbox 3] + $ringspan + 0.18 + $rule(chgap)}] 1 \
        {g2 n3 pc nbp g4 vgr rep ib vbn vdd}

    # guard rings
    ring [boxof Min] p n vss
    ring [unionbox $nrest] p n vss
    ring $pbox n p vdd

    # NMOS row: the input device's sources and drains on wide straps
    dict with size(pa,Min) {}
    sd Min n [alt $nf vss n1] 0.4
    gates Min g [same $nf in]
    dict with size(pa,Mcn) {}
    sd Mcn n [alt $nf n1 pc]
    gates Mcn g [same $nf g2]
    dict with size(pa,Mbn) {}
    sd Mbn n [alt $nf vss g2]
    gates Mbn g [same $nf n1]
    dict with size(pa,Mfol) {}
    sd Mfol n [alt $nf vdd pre]
    gates Mfol g [same $nf pc]
    fingers Mfs pa,Mfs n g vbn pre vss
    fingers Mnd pa,Mnd n g vbn vbn vss
    fingers Mrs pa,Mrs n g vbn vgr vss
    if {[dict get $size(pa,Mbpd) nf] != 1} {error "Mbpd and Mbpm share a diffusion written for one finger each"}
    sd Mbpx n {nbp vss g4}; gates Mbpx g {nbp nbp}
    fingers Mstart pa,Mstart n g pre vdd in
    rseries Rrep b n rep vdd
    rseries Rg b n vgb vgr
    rseries Rf b n vbp ib

    # PMOS row
    dict with size(pa,Mld) {}
    sd Mld p [alt $nf vdd n3]
    gates Mld g [same $nf vbp]
    dict with size(pa,Mcp) {}
    sd Mcp p [alt $nf n3 pc]
    gates Mcp g [same $nf g4]
    fingers Mbnl pa,Mbnl p g ib vdd g2
    fingers Mbp pa,Mbp p g vgb n3 nbp
    fingers Mbpl pa,Mbpl p g vbp vdd g4
    fingers Mrep pa,Mrep p g vgr rep vgr
    fingers Mref pa,Mref p g ib vdd ib
    fingers Mpn pa,Mpn p g ib vdd vbn
    fingers Mcg pa,Mcg p g vgb vdd vdd
    dict with size(pa,Mcf) {}
    sd Mcf p [alt $nf vdd vdd]
    gates Mcf g [same $nf vbp]

    # ports on spines at the right, the input's outermost, beside vss only
    # (next to pre it added 3 fF to C_f); inner nets on spines amid their
    # devices, which keeps pc's tracks short
    set right [expr {max([lindex $nbox 2], [lindex $pbox 2]) + $ringspan + 1.0}]
    set spines {}
    set k 0
    foreach net {in vss pre ib vdd} {
        lappend spines $net [expr {$right + $k*$rule(spitch)}]
        incr k
    }
    foreach net {n1 pc g2 nbp g4 vbn vgr vgb vbp rep} {lappend spines $net auto}
    array set sx [finish $spines]
    foreach net {in pre ib vdd vss} idx {1 2 3 4 5} ch {g g g p n} {
        pin $net $idx $sx($net) [tracky $ch $net]
    }
}

# the MIM's top-plate metal 4 (the largest metal-4 rectangle), placed
proc mimtop {name} {
    global dev
    lassign [dict get $dev($name) origin] ox oy
    set d [dict get $dev($name) src]
    foreach {layer x1 y1 x2 y2} [dict get $d rects] {
        if {$layer eq "mimcapcontact"} {
            return [list [expr {$x1+$ox}] [expr {$y1+$oy}] [expr {$x2+$ox}] [expr {$y2+$oy}]]
        }
    }
    error "$name: no top plate"
}

# ----------------------------------------------------------------------------
drc off
snap internal
# the folder is build output: start from nothing, so no old cell is read
file delete -force build/layout
file mkdir build/layout
cd build/layout
if {[catch {draw_feedback; draw_preamp} err]} {
    puts stderr "core.tcl: $err\n$::errorInfo"
    exit 1
}
writeall force
quit -noprompt
