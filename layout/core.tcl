# ----------------------------------------------------------------------------
# core.tcl  layout of the Holvane core: feedback transconductor, preamplifier
#           and bias
# ----------------------------------------------------------------------------
# Run by `make layout` in Magic's batch mode from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# It writes build/layout/feedback.mag, preamp.mag and bias.mag with their
# generated device cells. Devices come from Magic's SKY130 generators; this
# script only places them in rows and wires them.
#
# Wiring plan. Devices stand in rows between channels of metal-2 tracks, one
# track a net (two nets may share one where they keep apart along it). In the
# feedback and bias cells an NMOS row has its gate contacts on top and its
# source and drain contacts drop in metal 1 to a channel below it; a PMOS row
# is the mirror image; gates rise or fall to a gate channel between the rows,
# and a strip under the NMOS row turns its gates up to the lowest track of
# that row's channel; the feedback cell's switches and NMOS mirror, beside
# that strip, are its mirror image, contacts up to that channel and gates
# down. In the preamplifier each device turns its contacts or its gates to
# the channel between the rows, as its nets ask, so that pc lives in that
# channel alone.
# Each net that lives in more than one channel has a vertical metal-3 spine
# with a via at each of its tracks (or at those of the channels it names):
# ports at the right, where they are labelled, inner nets amid or beside
# their devices. The drains of high-impedance nodes with little current (pc,
# g2, pre) carry vias and metal 1 on a tenth or a quarter of their contact
# columns only, li below, which halves their coupling to the next column.
#
# Matching: the feedback pair is one row D A | B B | A D (common centroid,
# three like diffusions, since A and B share no net; dummies shorted to
# their own drain, so that LVS drops them) in its own guard ring, with the
# degenerating resistor Rdeg in two like halves at equal distances either
# side of it in that ring, and each switched branch in parallel with it
# (Rdeg1, Rdeg2) likewise in two like halves, further out in mirror image,
# their switches side by side under the pair's axis, so that each branch's
# two nodes carry equal wiring; all halves are segments of one length on one
# pitch. The lead capacitors across Rdeg, Cdga and Cdgb, head to tail,
# stand one over the other on the pair's axis, the upper one mirrored, so
# that sa and sb each reach one top and one bottom plate from like spines
# either side. The split tails Mta and Mtb (8 units each) and the
# standing-current sinks Mca and Mcb (4 units each; one gate, vbt) are two
# facing strips of twelve fingers, drains da sa sb sb sa db below and
# db sa sb sb sa da above, each drain column shared by two fingers between
# vss columns: each sink's at a strip's end, the left in one strip and the
# right in the other, so that all four nets have their centroid at the
# arrangement's centre in both directions.
# Each 8:1 PMOS mirror is D D D D O D D D D, its output amid its diode's
# fingers; the NMOS mirror shares one source, and the cascode over its diode
# (Mndc) is the output cascode's twin. In the bias cell Mnt's 28 units are
# one strip; the PMOS bank on p0 (all L=2) is one row with Mp0 amid its
# outputs; the range sources are one strip 2 0 1 2 (Mpt2 either side of Mpt0
# and Mpt1); Mnpre's two fingers stand either side of Mn0 and Mn1, which
# share a source; the resistors are series segments of the generator's
# 0.35 um resistor. In the preamplifier the load and its reference (10:1)
# are one strip of equal fingers, Mref's two amid Mld's twenty; the input
# device stands in its own ring on wide straps, the booster Mbp in a well of
# its own.
#
# Every size is in the tables below; all placement follows from them.

# ----------------------------------------------------------------------------
# sizes: w per finger (um), l (um), fingers. The schematics give W in total.
# ----------------------------------------------------------------------------
# feedback (xschem/feedback.sch)
set size(fb,pair) {w 4 l 1 nf 2}   ;# Ma, Mb: W=4 L=1 (lvt), m=2 each: two fingers each, A B B A
set size(fb,Mt)   {w 1 l 3 nf 8}   ;# Mta, Mtb: split tails, 8 units each of Mnt's W=1 L=3
set size(fb,Mc)   {w 1 l 3 nf 4}   ;# Mca, Mcb: standing-current sinks, 4 units each (half a tail)
set size(fb,Mda)  {w 3.35 l 1.25 nf 8} ;# Mda: PMOS mirror diode, 8 fingers
set size(fb,Moa)  {w 3.35 l 1.25 nf 1} ;# Moa: its output, 1 finger, 8:1
set size(fb,Mdb)  {w 2 l 2 nf 8}   ;# Mdb: PMOS mirror diode, 8 fingers
set size(fb,Mob)  {w 2 l 2 nf 1}   ;# Mob: its output, 1 finger, 8:1
set size(fb,Mn)   {w 2 l 2 nf 1}   ;# Mnd, Mno: NMOS mirror, one shared diffusion
set size(fb,Mnc)  {w 2.5 l 0.5 nf 4} ;# output cascode Mnc and its twin Mndc: W=10 (lvt) in four fingers each
set size(fb,Cf)   {w 4.85 l 4.85}  ;# C_f, one 50 fF MIM unit
set size(fb,Cdg)  {w 5.3 l 5.3}    ;# Cdga, Cdgb: the lead across Rdeg, two 60 fF MIMs head to tail
set size(fb,Msw)   {w 1 l 0.5 nf 1}  ;# Msw1, Msw2: range switches, one finger each
# Rdeg and the range branches, 0.35 um wide: two like halves of an even
# number of equal segments in series, one either side of the pair (the 32
# segments' contact heads add about 19 kohm, under 2 % of the resistor); one
# segment length for all, so that the heads add the same share to each and
# the branches stay 1:2 to Rdeg
set size(fb,Rdeg)  {l 27.5 nx 16} ;# L = 2 x 16 x 27.5 = 880
set size(fb,Rdeg1) {l 27.5 nx 16} ;# Rdeg1a, Rdeg1b: L = 440 each, the branch on rng0
set size(fb,Rdeg2) {l 27.5 nx 8}  ;# Rdeg2a, Rdeg2b: L = 220 each, the branch on rng1

# preamp (xschem/preamp.sch)
set size(pa,Min)    {w 20 l 0.25 nf 24}  ;# input device, W=480, sources outermost
set size(pa,Mcn)    {w 10 l 0.15 nf 10}  ;# NMOS cascode, W=100 (lvt)
set size(pa,Mbn)    {w 10 l 0.5 nf 6}    ;# NMOS booster, W=60 (lvt)
set size(pa,Mbnl)   {w 4 l 2 nf 1}       ;# its load (pfet lvt)
set size(pa,Mld)    {w 10 l 2 nf 20}     ;# PMOS load, W=200 (lvt), 10:1 against Mref
set size(pa,Mref)   {w 10 l 2 nf 2}      ;# ib diode, W=20 (lvt), amid Mld's fingers
set size(pa,Mcp)    {w 12.5 l 0.35 nf 9} ;# PMOS cascode, W=112.5 (lvt)
set size(pa,Mbp)    {w 10 l 0.5 nf 2}    ;# PMOS booster, W=20 (lvt), body on n3
set size(pa,Mbpd)   {w 0.5 l 2 nf 1}     ;# Mbpd, Mbpm: 1:1 NMOS mirror, one diffusion
set size(pa,Mbpl)   {w 2.8 l 2 nf 1}     ;# booster output load (pfet lvt), ~4 uA
set size(pa,Mpn)    {w 10 l 2 nf 1}      ;# vbn branch (lvt)
set size(pa,Mnd)    {w 2 l 1 nf 2}       ;# vbn diode, W=4
set size(pa,Mfol)   {w 10 l 0.6 nf 9}    ;# follower, native 3.3 V, W=90
set size(pa,Mfs)    {w 2 l 1 nf 10}      ;# follower sink, W=20
set size(pa,Mcf)    {w 20 l 1 nf 20}     ;# vbp filter capacitor (pfet lvt), short fingers: low channel resistance
set size(pa,Mstart) {w 0.42 l 4 nf 1}    ;# start-up assist
# Rf, 0.35 um wide, an even number of equal segments in series (each segment
# adds a contact head of about 590 ohm, some 2 % of the resistor here)
set size(pa,Rf)     {l 22.5 nx 24}       ;# L=540

# bias (xschem/bias.sch)
set size(bi,Mnt)    {w 1 l 3 nf 28}   ;# vbt reference: 28 units of the feedback tail's unit, one strip
set size(bi,Mn0)    {w 4 l 2 nf 1}    ;# Mn0, Mn1: iref mirror, one shared diffusion
set size(bi,Mnpre)  {w 5 l 2 nf 2}    ;# W=10: one finger either side of Mn0 and Mn1
set size(bi,Mn0c)   {w 4 l 1 nf 1}    ;# cascode of Mn0
set size(bi,Mnprec) {w 5 l 1 nf 2}    ;# cascode of Mnpre, W=10
set size(bi,Mncn)   {w 0.5 l 8 nf 1}  ;# cascode gate bias diode
set size(bi,Mfbr)   {w 5 l 0.5 nf 4}  ;# vref_fb replica, W=20 (lvt) in four fingers
set size(bi,Msw)    {w 1 l 0.5 nf 1}  ;# pass gates Ms1n Ms2n Ms1p Ms2p, holds Mu1 Mu2, inverter PMOS Mi0p Mi1p
set size(bi,Minv)   {w 0.5 l 0.5 nf 1} ;# inverter NMOS Mi0n Mi1n
set size(bi,Mp0)    {w 8 l 2 nf 4}    ;# PMOS reference, W=32 (lvt); Mpsh and Mpbuf alike
set size(bi,Mpsr)   {w 8 l 2 nf 2}    ;# vref_sh source, W=16 (lvt)
set size(bi,Mpcn)   {w 6.4 l 2 nf 1}  ;# Mpcn, Mpfb: W=6.4 (lvt), 2 uA each
set size(bi,Mpt)    {w 3.2 l 4 nf 4}  ;# Mpt0, Mpt1, Mpt2 (1:1:2, lvt): one strip 2 0 1 2
# resistors, 0.35 um wide, an even number of equal segments in series
set size(bi,Rfb)    {l 18.75 nx 4}    ;# L=75
set size(bi,Rsh)    {l 21.0 nx 10}    ;# L=210
set size(bi,Rf)     {l 21.5 nx 10}    ;# Rffb, Rfsh: L=215 each
set size(bi,C)      {w 22 l 22}       ;# Cfb, Csh: 1 pF MIMs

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
        set sd {}; set pads {}; set sdv {}
        foreach m $mcon {
            lassign $m x1 y1 x2 y2
            set yc [expr {($y1+$y2)/2.0}]
            if {$yc > $gy1 && $yc < $gy2} {
                lappend sd [expr {($x1+$x2)/2.0}]
                lappend sdv [list [expr {($x1+$x2)/2.0}] $yc]
            } else {
                lappend pads $m
            }
        }
        dict set d gates $gates
        dict set d diff [list $gy1 $gy2]
        dict set d sd [lsort -real $sd]
        # the middle of each contact column's vias (a column may be partly
        # covered: viasrc or viadrn under 100)
        dict set d sdv [lmap v [lsort -real -index 0 $sdv] {lindex $v 1}]
        dict set d pads [lsort -real -index 0 $pads]
    }
    set devcache($key) $d
    return $d
}

# put places device d with its box's lower-left corner at x y; returns the
# geometry moved to where it now stands, with its instance name. A passive
# may stand mirrored left to right (flip 1): its x then goes to ox - x.
proc put {name d x y {flip 0}} {
    global dev
    lassign [dict get $d box] bx1 by1 bx2 by2
    set ox [expr {$flip ? $x + $bx2 : $x - $bx1}]; set oy [expr {$y - $by1}]
    if {$flip && [dict exists $d gates]} {error "$name: only passives are drawn mirrored"}
    box values 0 0 0 0
    getcell [dict get $d cell] {*}[expr {$flip ? "h" : ""}] child 0 0 parent [i $ox] [i $oy]
    identify $name
    set p [dict create name $name flip $flip]
    dict set p box [list $x $y [expr {$x+$bx2-$bx1}] [expr {$oy+$by2}]]
    if {[dict exists $d gates]} {
        dict set p gates [lmap g [dict get $d gates] {
            lassign $g a b c e
            list [expr {$a+$ox}] [expr {$b+$oy}] [expr {$c+$ox}] [expr {$e+$oy}]
        }]
        dict set p diff [lmap v [dict get $d diff] {expr {$v+$oy}}]
        dict set p sd [lmap v [dict get $d sd] {expr {$v+$ox}}]
        dict set p sdv [lmap v [dict get $d sdv] {expr {$v+$oy}}]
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
# a channel's entry "a|b" puts nets a and b on one track, at x apart
proc trackk {ch net} {
    global chan
    set k 0
    foreach entry [dict get $chan($ch) nets] {
        if {$net in [split $entry |]} {return $k}
        incr k
    }
    error "net $net has no track in channel $ch"
}
proc hastrack {ch net} {
    global chan
    expr {![catch {trackk $ch $net}]}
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
    lappend ::straps [list $net [expr {$x-max($h,0.13)}] $ylo [expr {$x+max($h,0.13)}] [expr {$yhi+0.16}]]
}

# straps come from two rows into one channel: stop if two of different nets
# touch or come closer than the metal-1 spacing, or two of one net stand
# side by side closer than it without touching
proc checkstraps {} {
    set s $::straps
    for {set a 0} {$a < [llength $s]} {incr a} {
        lassign [lindex $s $a] na ax1 ay1 ax2 ay2
        for {set b [expr {$a+1}]} {$b < [llength $s]} {incr b} {
            lassign [lindex $s $b] nb bx1 by1 bx2 by2
            if {$na eq $nb} {
                set gap [expr {max($bx1-$ax2, $ax1-$bx2)}]
                if {$gap > 0 && $gap < 0.1399 && $by1 < $ay2 && $ay1 < $by2} {
                    error "straps of $na stand $gap apart: [lindex $s $a] [lindex $s $b]"
                }
                continue
            }
            if {$bx1 < $ax2+0.1399 && $ax1 < $bx2+0.1399 && $by1 < $ay2+0.1399 && $ay1 < $by2+0.1399} {
                error "straps of $na and $nb meet: [lindex $s $a] [lindex $s $b]"
            }
        }
    }
}

# source and drain: nets lists one net per contact column, left to right.
# Straps start amid the diffusion, or with at "via" amid each column's vias.
proc sd {name ch nets {sw 0.26} {at mid}} {
    global dev
    set p $dev($name)
    lassign [dict get $p diff] dy1 dy2
    set ym [expr {($dy1+$dy2)/2.0}]
    foreach x [dict get $p sd] yv [dict get $p sdv] net $nets {
        if {$net eq ""} {error "$name: [llength [dict get $p sd]] contacts"}
        set y [expr {$at eq "via" ? $yv : $ym}]
        if {$net ne "-"} {strap $x $y $ch $net $sw}
    }
}

# a strap from contact column x of a device that steps by dx, in metal 1
# midway across the gap between the device and channel ch, before it
# drops to the net's track (two columns above one another on different
# nets whose tracks lie the wrong way round)
proc jog {name x dx ch net} {
    global dev rule
    set p $dev($name)
    lassign [dict get $p diff] dy1 dy2
    lassign [dict get $p box] bx1 by1 bx2 by2
    set ym [expr {($dy1+$dy2)/2.0}]
    set ye [expr {[tracky $ch $net] < $ym ? $by1 - $rule(chgap)/2.0 : $by2 + $rule(chgap)/2.0}]
    set h 0.13
    set v [list [expr {$x-$h}] [expr {min($ym,$ye)-$h}] [expr {$x+$h}] [expr {max($ym,$ye)+$h}]]
    set a [list [expr {min($x,$x+$dx)-$h}] [expr {$ye-$h}] [expr {max($x,$x+$dx)+$h}] [expr {$ye+$h}]]
    foreach r [list $v $a] {
        rect m1 {*}$r
        lappend ::straps [list $net {*}$r]
    }
    strap [expr {$x+$dx}] $ye $ch $net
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

# ties every source and drain column of a device in li to the bottom side
# of the ring around it (a MOS capacitor's plates on its well's net)
proc tieli {name ring} {
    global dev rule
    set p $dev($name)
    lassign [dict get $p diff] dy1 dy2
    set yr [expr {[lindex $ring 1] + $rule(ringw)}]
    foreach x [dict get $p sd] {
        rect li [expr {$x-0.085}] [expr {$yr-0.05}] [expr {$x+0.085}] [expr {$dy1+0.2}]
    }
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
    lappend ::straps [list $net [expr {$xc-0.115}] [expr {$y1+$c-0.06}] [expr {$xc+0.115}] [expr {$y2-$c+0.06}]]
    if {$type eq "n"} {
        rect nwell [expr {$x1-0.18}] [expr {$y1-0.18}] [expr {$x2+0.18}] [expr {$y2+0.18}]
    }
    strap $xc [expr {($y1+$y2)/2.0}] $ch $net
    list $x1 $y1 $x2 $y2
}

# draws every track (metal 2) from its first to its last reach, and every
# spine (metal 3) with a via at each track of its net. A spine is named by its
# net, or by its net and the channels it joins (vdd/b/m); such a spine at
# "auto" stands amid the part where those channels' tracks overlap. With a
# grid, auto spines stand on it.
proc spinechans {spec} {
    global chan span
    set parts [split $spec /]
    set net [lindex $parts 0]
    set chs {}
    foreach ch [lsort [array names chan]] {
        if {[llength $parts] > 1 && [lsearch -exact [lrange $parts 1 end] $ch] < 0} continue
        if {[hastrack $ch $net] && [info exists span($ch,$net)]} {lappend chs $ch}
    }
    list $net $chs
}
proc finish {spines {grid 0}} {
    global span chan rule
    # a spine at x "auto" stands near the middle of its net's tracks, so that
    # they stay short; such spines keep a pitch from each other and from the rest
    set fixed {}; set want {}
    foreach {spec x} $spines {
        if {$x ne "auto"} {lappend fixed $x; continue}
        lassign [spinechans $spec] net chs
        set a 1e9; set b -1e9
        set oa -1e9; set ob 1e9
        foreach ch $chs {
            lassign $span($ch,$net) p q
            set a [expr {min($a,$p)}]; set b [expr {max($b,$q)}]
            set oa [expr {max($oa,$p)}]; set ob [expr {min($ob,$q)}]
        }
        if {$a > $b} {error "spine $spec meets no track"}
        if {[string match */* $spec] && $oa <= $ob} {set a $oa; set b $ob}
        set x [expr {($a+$b)/2.0}]
        if {$grid > 0} {set x [expr {round($x/$grid)*$grid}]}
        lappend want [list $spec $x]
    }
    set placed $fixed
    set auto {}
    foreach w [lsort -real -index 1 $want] {
        lassign $w spec x
        set clash 1
        for {set k 0} {$clash} {incr k} {
            # try x, then to the right and left by whole pitches
            set d [expr {($k+1)/2 * $rule(spitch) * ($k % 2 ? 1 : -1)}]
            set xt [expr {$x + $d}]
            set clash 0
            foreach y $placed {if {abs($xt-$y) < $rule(spitch) - 1e-6} {set clash 1; break}}
        }
        lappend placed $xt
        dict set auto $spec $xt
    }
    set resolved {}
    foreach {spec x} $spines {
        lappend resolved $spec [expr {$x eq "auto" ? [dict get $auto $spec] : $x}]
    }
    set spines $resolved
    set joins {}
    foreach {spec x} $spines {
        lassign [spinechans $spec] net chs
        if {![llength $chs]} {error "spine $spec meets no track"}
        foreach ch $chs {reach $ch $net $x}
        lappend joins $net $x $chs
    }
    # nets that share a track keep apart along it
    foreach ch [array names chan] {
        foreach entry [dict get $chan($ch) nets] {
            set nets [split $entry |]
            foreach a $nets {
                foreach b $nets {
                    if {[string compare $a $b] >= 0 || ![info exists span($ch,$a)] || ![info exists span($ch,$b)]} continue
                    lassign $span($ch,$a) a1 a2
                    lassign $span($ch,$b) b1 b2
                    if {$a1 < $b2 + 1.0 && $b1 < $a2 + 1.0} {error "$a and $b meet on their shared track in channel $ch"}
                }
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
    foreach {net x chs} $joins {
        set ys {}
        foreach ch $chs {
            set y [tracky $ch $net]
            via2 $x $y
            lappend ys $y
        }
        set h [expr {$rule(spine)/2.0}]
        set ys [lsort -real $ys]
        # at least 1 um long, for the metal-3 minimum area
        set y1 [expr {[lindex $ys 0]-0.2}]; set y2 [expr {[lindex $ys end]+0.2}]
        if {$y2-$y1 < 1.0} {set y2 [expr {$y1+1.0}]}
        rect m3 [expr {$x-$h}] $y1 [expr {$x+$h}] $y2
    }
    return $spines
}

# a port label on metal 3 (or another metal) at x y, in the schematic's port order
proc pin {net index x y {layer metal3}} {
    set h [expr {$layer eq "metal3" ? 0.2 : 0.13}]
    box values [i [expr {$x-$h}]] [i [expr {$y-$h}]] [i [expr {$x+$h}]] [i [expr {$y+$h}]]
    label $net c $layer
    port make $index
}

proc newcell {name} {
    global dev span chan
    array unset dev; array unset span; array unset chan
    set ::straps {}
    load $name
    box values 0 0 0 0
}

# ----------------------------------------------------------------------------
# feedback: in out vref vbt rng0 rng1 vdd vss
# ----------------------------------------------------------------------------
# Floor plan, bottom to top:
#   channel v  vbt, under the lower strip of vbt units
#   the vbt units (Mta, Mtb, Mca, Mcb) as two strips of twelve, gates
#              outwards, mirrored about channel s, which takes both strips'
#              contacts; the sinks' columns (next to the strips' ends) swap
#              sides between the strips, and the upper strip's two step
#              inwards to their tracks, clear of the lower strip's
#   beside them, right, the range switches Msw1 Msw2 (their middle under
#              the pair's), the NMOS mirror and the twin cascodes Mndc and
#              Mnc in one ring, tops in line with the strips', contacts up,
#              gates down to channel w (vbt nb rng0 rng1)
#   channel n  row 1's sources and drains above, the switches' and the
#              mirror's contacts and the upper strip's gates below
#   row 1      the pair's ring: the resistors' halves either side of the
#              pair row, Rdeg's nearest it, then the range branches' (Rdeg2,
#              then Rdeg1), in mirror image; the row at their top; below
#              it on its axis, over its drains' straps, Cdga and over that
#              Cdgb, mirrored
#   channel g  the pair's gates, then the PMOS gates
#   PMOS row   Mdb D D D D O D D D D, then Mda likewise, in one well
#   channel p  the PMOS sources and drains
# Spines for the ports right of the PMOS row, `in` last (over Mnc) against
# C_f's bottom plate, C_f beside the PMOS row; the inner nets that change
# channel (db, da, sa, and vss and vbt among the strips) amid their devices,
# sb's between the two lower rings, nb's beside the ports'; sa and sb rise
# from channel n to the lead capacitors on spines of their own, either
# side of them. The resistors' branch nodes (rmid, r1a r1b, r2a r2b) live
# in channel n alone. Row 1 stands right of x0 where the strips' width
# asks, so that the switches under its axis clear the strips' ring.
proc draw_feedback {} {
    global size rule dev
    newcell feedback
    set n18 sky130_fd_pr__nfet_01v8
    set p18 sky130_fd_pr__pfet_01v8

    dict with size(fb,pair) {}
    # pair row D A | B B | A D: A and B share no net (each has its own
    # source), so three like diffusions of two fingers, the dummies beside
    # the A fingers; every A and B finger has one side at its diffusion's end
    if {$nf != 2} {error "the pair row is written for two fingers a device"}
    set pair [mkdev ${n18}_lvt w $w l $l nf 2 guard 0 topc 1 botc 0]
    # Rdeg and the range branches: halves of an even number of segments,
    # all of one segment
    foreach k {Rdeg Rdeg1 Rdeg2} {
        dict with size(fb,$k) {}
        if {$nx % 2} {error "each half of $k needs an even number of segments"}
        if {$l != [dict get $size(fb,Rdeg) l]} {error "$k needs Rdeg's segment length"}
        set res($k) [mkdev sky130_fd_pr__res_high_po_0p35 l $l nx $nx guard 0]
    }
    # the vbt units, twelve a strip, every drain column between two vss
    # columns and shared by two fingers: each tail's four a strip on the
    # columns sa sb sb sa amid it, each sink's two on a column at the
    # strip's end, da left and db right below, swapped above
    foreach k {w l} {
        if {[dict get $size(fb,Mt) $k] != [dict get $size(fb,Mc) $k]} {error "the tails and sinks need equal units"}
    }
    if {[dict get $size(fb,Mt) nf] != 8 || [dict get $size(fb,Mc) nf] != 4} {
        error "the vbt strips are written for tails of eight units and sinks of four"
    }
    dict with size(fb,Mt) {}
    set pat(l) {da sa sb sb sa db}
    set pat(u) {db sa sb sb sa da}
    set nu 12                      ;# units a strip: (8 + 8 + 4 + 4) / 2
    # contact columns; each net's units, and its centroid (finger offsets
    # from the strips' middle, strips at -1 and +1) at the middle both ways
    foreach side {l u} sy {-1 1} {
        set col($side) vss
        foreach net $pat($side) {lappend col($side) $net vss}
        for {set k 0} {$k < $nu} {incr k} {
            set net [lindex $col($side) [expr {$k % 2 ? $k : $k+1}]]
            dict incr units $net
            dict incr cx $net [expr {2*$k - ($nu-1)}]
            dict incr cy $net $sy
        }
    }
    foreach net {sa sb da db} key {Mt Mt Mc Mc} {
        if {[dict get $units $net] != [dict get $size(fb,$key) nf]} {error "$net: [dict get $units $net] vbt units"}
        if {[dict get $cx $net] || [dict get $cy $net]} {error "$net: centroid off the vbt strips' middle"}
    }
    set su [mkdev $n18 w $w l $l nf $nu guard 0 topc 1 botc 0]
    set sl [mkdev $n18 w $w l $l nf $nu guard 0 topc 0 botc 1]
    dict with size(fb,Mn) {}
    if {$nf != 1} {error "the NMOS mirror's shared diffusion is written for one finger a device"}
    set mn [mkdev $n18 w $w l $l nf 2 guard 0 topc 0 botc 1]
    # Mnc and its twin Mndc share no net but the gate: two like diffusions
    # side by side, Mndc's source nd next to Mnd's drain
    set mnc [mos ${n18}_lvt fb,Mnc topc 0 botc 1]
    if {[dict get $size(fb,Msw) nf] != 1} {error "the range switches are written for one finger each"}
    set msw [mos $n18 fb,Msw topc 0 botc 1]
    # each PMOS mirror: its diode in two like halves, its output's one
    # finger between them
    foreach {d o} {Mda Moa Mdb Mob} {
        if {[dict get $size(fb,$d) nf] % 2 || [dict get $size(fb,$o) nf] != 1} {
            error "the PMOS mirrors are written as two halves of a diode about one output finger"
        }
    }
    dict with size(fb,Mda) {}
    set mda [mkdev $p18 w $w l $l nf [expr {$nf/2}] guard 0 topc 0 botc 1]
    set moa [mos $p18 fb,Moa topc 0 botc 1]
    dict with size(fb,Mdb) {}
    set mdb [mkdev $p18 w $w l $l nf [expr {$nf/2}] guard 0 topc 0 botc 1]
    set mob [mos $p18 fb,Mob topc 0 botc 1]
    dict with size(fb,Cf) {}
    set cf [mkdev sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    dict with size(fb,Cdg) {}
    set cdg [mkdev sky130_fd_pr__cap_mim_m3_1 w $w l $l]

    set ringspan [expr {$rule(ringin)+$rule(ringw)}]
    set x0 [expr {$ringspan + 0.6}]
    # the resistor's implant reaches 0.46 um past its cell: the ring stands
    # off by rgap more, the pair's diffusions by rgap+0.3
    set rgap 0.7
    # two halves side by side keep the generator's own spacing of segments,
    # so that every segment of a side stands on one pitch
    set heads [dict get $res(Rdeg) top]
    set rsp [expr {[lindex $heads 1 0] - [lindex $heads 0 0] - 0.35}]

    # the two strips of vbt units about channel s, in one ring
    channel v 0.5 1 {vbt}
    set yl [expr {[chanend v] + $rule(chgap) + $ringspan}]
    put Mvl $sl $x0 $yl
    channel s [expr {$yl + [height $sl] + $rule(chgap) + $rule(track)/2.0}] 1 {vss sa da db sb}
    put Mvu $su $x0 [expr {[chanend s] + $rule(chgap)}]
    set sbox [unionbox {Mvl Mvu}]

    # channel n: the nets of row 1 alone on top, then the branch nodes,
    # which both rows reach, then the rest, so that straps from above and
    # below never meet; nets share a track where they keep apart along it
    set nch {rmid sa sb da db r1a|nc r2a|nd|in r1b|vbt r2b nb vss}
    set ntop [expr {[lindex $sbox 3] + $ringspan + $rule(chgap) + $rule(track)/2.0 \
        + ([llength $nch]-1)*$rule(pitch)}]
    channel n $ntop -1 $nch
    set ny [expr {$ntop + $rule(track)/2.0 + $rule(chgap) + $ringspan}]
    # the pair's ring: the halves at equal distances either side of the
    # pair row, whose top is in line with the ring's: short gates to channel g
    set ytop [expr {$ny + 2*$rgap + [height $res(Rdeg)]}]
    # its left side: at x0, or further right where the switches under the
    # pair's axis would meet the strips' ring
    set axis [expr {2*$rgap + 0.3 + 2*$rsp + [width $res(Rdeg1)] + [width $res(Rdeg2)] \
        + [width $res(Rdeg)] + 1.5*[width $pair] + $rule(gap)}]
    set xw [expr {[lindex $sbox 2] + 0.6 + 2*$ringspan + [width $msw] + $rule(gap)/2.0}]
    set xr [expr {max($x0, ceil(($xw - $axis)*100)/100.0)}]
    set x [expr {$xr + $rgap}]
    foreach n {Rdeg1a Rdeg2a RdegL} k {Rdeg1 Rdeg2 Rdeg} {
        if {[height $res($k)] != [height $res(Rdeg)]} {error "$k and Rdeg differ in height"}
        put $n $res($k) $x [expr {$ny + $rgap}]
        set x [expr {$x + [width $res($k)] + $rsp}]
    }
    set x [expr {$x - $rsp + $rgap + 0.3}]
    foreach n {MpL MpM MpR} {
        put $n $pair $x [expr {$ytop - [height $pair]}]
        set x [expr {$x + [width $pair] + $rule(gap)}]
    }
    set x [expr {$x - $rule(gap) + $rgap + 0.3}]
    foreach n {RdegR Rdeg2b Rdeg1b} k {Rdeg Rdeg2 Rdeg1} {
        put $n $res($k) $x [expr {$ny + $rgap}]
        set x [expr {$x + [width $res($k)] + $rsp}]
    }
    set pbox [list $xr $ny [expr {$x - $rsp + $rgap}] $ytop]
    lassign [boxof MpM] a - b
    set xc [expr {($a+$b)/2.0}]
    # the lead capacitors on the pair's axis, over its drain straps: Cdga
    # in line with the resistors' bottoms, Cdgb over it mirrored, so that
    # each bottom plate's metal-4 tap faces the spine of its own net
    lassign [cellrect $cdg mimcapcontact] c1 - c2
    lassign [dict get $cdg box] bx1 - bx2
    set cm [expr {($c1+$c2)/2.0}]
    set ya [expr {$ny + $rgap}]
    put Cdga $cdg [expr {$xc - $cm + $bx1}] $ya
    put Cdgb $cdg [expr {$xc + $cm - $bx2}] [expr {$ya + [height $cdg] + 1.2}] 1
    # spines sa left, sb right, each 0.1 um into its bottom plate's tap side
    set ds [expr {$bx2 - $cm + $rule(spine)/2.0 - 0.1}]

    # the switches (their middle under the pair's), the mirror and the
    # cascodes in one ring right of the strips' ring
    set mnames {Msw1 Msw2 Mn Mndc Mnc}
    set mdevs [list $msw $msw $mn $mnc $mnc]
    set x [expr {$xc - [width $msw] - $rule(gap)/2.0}]
    if {$x - 2*$ringspan < [lindex $sbox 2] + 0.6} {error "the switches' ring meets the strips' ring"}
    foreach n $mnames d $mdevs {
        put $n $d $x [expr {[lindex $sbox 3] - [height $d]}]
        set x [expr {$x + [width $d] + $rule(gap)}]
    }
    set mbox [unionbox $mnames]
    channel w [expr {[lindex $mbox 1] - $ringspan - $rule(chgap) - $rule(track)/2.0}] -1 {vbt nb rng0 rng1}
    if {[chanend w] < [chanend v] + 0.6} {error "channel w meets channel v"}

    channel g [expr {$ytop + $ringspan + $rule(chgap)}] 1 {out vref db da}

    # PMOS row: tops in line, contacts up; it ends where the port spines
    # put `in` over Mnc, so that in's tracks stay short
    set pnames {MdbL Mob MdbR MdaL Moa MdaR}
    set pdevs [list $mdb $mob $mdb $mda $moa $mda]
    set ph 0; set pw [expr {-$rule(gap)}]
    foreach d $pdevs {
        set ph [expr {max($ph, [height $d])}]
        set pw [expr {$pw + [width $d] + $rule(gap)}]
    }
    set ports {rng0 rng1 vss vbt vref out vdd in}
    lassign [boxof Mnc] a - b
    set right [expr {($a+$b)/2.0 - ([llength $ports]-1)*$rule(spitch)}]
    set py [expr {[chanend g] + $rule(chgap) + $ringspan + 0.18}]
    set x [expr {max($x0 + 0.18, $right - 1.0 - $ringspan - $pw)}]
    foreach n $pnames d $pdevs {
        put $n $d $x [expr {$py + $ph - [height $d]}]
        set x [expr {$x + [width $d] + $rule(gap)}]
    }
    set prows [unionbox $pnames]
    set right [expr {max($right, [lindex $prows 2] + $ringspan + 1.0)}]
    channel p [expr {[lindex $prows 3] + $ringspan + 0.18 + $rule(chgap)}] 1 {in nb db da vdd}

    # guard rings: the vbt strips, the pair with the resistors (their body
    # is the substrate), the switches with the mirror and the cascodes, the
    # PMOS mirrors in one well
    ring $sbox p s vss
    ring $pbox p n vss
    ring $mbox p n vss
    ring $prows n p vdd

    # vbt strips: the inner columns alike in both, so that each reaches one
    # track from both sides; the sinks' drains (next to the end columns)
    # differ, and the upper strip's step inwards to their tracks, both
    # alike, so that da and db carry equal wiring
    sd Mvl s $col(l)
    set cs $col(u)
    sd Mvu s [lreplace [lreplace $cs 1 1 -] end-1 end-1 -]
    set xs [dict get $dev(Mvu) sd]
    jog Mvu [lindex $xs 1] 0.6 s [lindex $cs 1]
    jog Mvu [lindex $xs end-1] -0.6 s [lindex $cs end-1]
    gates Mvl v [same $nu vbt]
    gates Mvu n [same $nu vbt]
    # pair: drains inside each diffusion, sources at the ends that face the
    # next one; the dummies shorted to da
    sd MpL n {da da sa}
    gates MpL g {- out}
    tie MpL 0 0
    sd MpM n {sb db sb}
    gates MpM g {vref vref}
    sd MpR n {sa da da}
    gates MpR g {out -}
    tie MpR 1 2
    # the halves: sa at each left half's far end, sb at each right half's,
    # the branch nodes at the ends nearer the pair
    rseries Rdeg1a b n sa r1a
    rseries Rdeg2a b n sa r2a
    rseries RdegL b n sa rmid
    rseries RdegR b n rmid sb
    rseries Rdeg2b b n r2b sb
    rseries Rdeg1b b n r1b sb
    sd Msw1 n {r1a r1b}
    gates Msw1 w {rng0}
    sd Msw2 n {r2a r2b}
    gates Msw2 w {rng1}
    fingers Mndc fb,Mnc n w vbt nd nb
    fingers Mnc fb,Mnc n w vbt nc in
    sd Mn n {nc vss nd}
    gates Mn w {nb nb}
    foreach n {MdbL MdbR} {fingers $n fb,Mdb p g db vdd db 2}
    foreach n {MdaL MdaR} {fingers $n fb,Mda p g da vdd da 2}
    fingers Mob fb,Mob p g db vdd nb
    fingers Moa fb,Moa p g da vdd in
    checkstraps

    # port spines right of the PMOS row, `in` last against the MIM's bottom
    # plate, nb's beside them, clear of the pair; vss and vbt join the
    # strips' channels on spines of their own, so that no track of channel s
    # or n runs out to the ports; sb's between the two lower rings, where
    # its tracks in channels s and n come nearest
    set spines [list nb [expr {$right - $rule(spitch)}] \
        sb [expr {([lindex $sbox 2] + [lindex $mbox 0])/2.0}]]
    set k 0
    foreach net $ports spec {rng0 rng1 vss/n vbt/v/w vref out vdd in} {
        lappend spines $spec [expr {$right + $k*$rule(spitch)}]
        set at($net) $spec
        incr k
    }
    lappend spines sa/n [expr {$xc - $ds}] sb/n [expr {$xc + $ds}]
    foreach net {vss/s/n vbt/v/n db da sa} {lappend spines $net auto}
    array set sx [finish $spines]

    # the lead capacitors: each spine runs up into one bottom plate and
    # takes the other's top plate in metal 4
    lassign [mimtop Cdgb] - u1 - u2
    set yu [expr {($u1+$u2)/2.0}]
    foreach net {sa sb} {
        set x $sx($net/n)
        rect m3 [expr {$x-0.2}] [tracky n $net] [expr {$x+0.2}] [expr {$yu+0.26}]
    }
    lassign [mimtop Cdga] tx1 ty1 tx2 ty2
    set y [expr {($ty1+$ty2)/2.0}]
    via3 $sx(sa/n) $y
    rect m4 [expr {$sx(sa/n)-0.26}] [expr {$y-0.5}] [expr {$tx1+1.0}] [expr {$y+0.5}]
    lassign [mimtop Cdgb] tx1 ty1 tx2 ty2
    via3 $sx(sb/n) $yu
    rect m4 [expr {$tx2-1.0}] [expr {$yu-0.5}] [expr {$sx(sb/n)+0.26}] [expr {$yu+0.5}]

    # C_f: bottom plate (metal 3) on the `in` spine, top plate (metal 4)
    # over to a via on the `out` spine; clear of the resistors' ring
    lassign [dict get $cf box] cx1 cy1 cx2 cy2
    set cfx [expr {$sx(in) + $rule(spine)/2.0 - 0.1}]
    set cfy [expr {max([tracky g out] - ($cy2-$cy1)/2.0, $ytop + $ringspan + 0.3)}]
    put Cf $cf $cfx $cfy
    set tp [mimtop Cf]
    lassign $tp tx1 ty1 tx2 ty2
    set ty [expr {($ty1+$ty2)/2.0}]
    rect m4 [expr {$sx(out)-0.26}] [expr {$ty-0.5}] [expr {$tx1+1.0}] [expr {$ty+0.5}]
    via3 $sx(out) $ty
    rect m3 [expr {$sx(out)-0.2}] [expr {min($ty,[tracky g out])}] [expr {$sx(out)+0.2}] [expr {max($ty,[tracky g out])}]

    # labels in the schematic's port order
    foreach net {in out vref vbt rng0 rng1 vdd vss} idx {1 2 3 4 5 6 7 8} \
            ch {p g g w w w p n} {
        pin $net $idx $sx($at($net)) [tracky $ch $net]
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

# x amid the gap between two placed devices, a left of b
proc gapx {a b} {expr {([lindex [boxof $a] 2] + [lindex [boxof $b] 0])/2.0}}

# x of each device from its row's start (gaps: the gap after each, the
# rule's where empty), and the row's width
proc offsets {devs gaps} {
    global rule
    set xs {}; set x 0
    foreach d $devs g $gaps {
        lappend xs $x
        set x [expr {$x + [width $d] + ($g eq "" ? $rule(gap) : $g)}]
    }
    list $xs $x
}

# Floor plan, bottom to top:
#   channel i  the input alone, under the input device
#   NMOS row   the rest of the NMOS in a ring, then the input device in its
#              own, then Rf and Mcf in a vdd well; their tops in line
#   channel b  under the rest of the NMOS
#   channel m  between the rows
#   PMOS row   the booster Mbp in a well of its own (its body is n3) at the
#              left; the rest in the vdd well, the load and its reference as
#              one strip, Mref's two fingers amid Mld's twenty
#   channel t  above the PMOS row
# Each device turns its contacts or its gates to channel m, as its nets ask,
# so that pc (the drains of both cascodes and the follower's gate) lives in
# channel m alone, with no spine, and Mcp stands over Mcn and the follower.
# The input lives in channel i alone, and pre in channels b and m, far from
# it: the start-up device, the only one on both nets, stands beside the
# input device's ring with its in contact nearest the ring. vbp and ib rise
# from Rf and Mcf on spines at the right, beyond the PMOS row.
proc draw_preamp {} {
    global size rule dev
    newcell preamp
    set ringspan [expr {$rule(ringin)+$rule(ringw)}]
    set well 0.18                  ;# n-well beyond an n-tap ring
    set wellgap 1.4                ;# n-well to n-well of another net (1.27)
    set up {topc 0 botc 1}         ;# NMOS: contacts up to channel m, gates down
    set dn {topc 1 botc 0}         ;# NMOS: gates up to channel m, contacts down
    set pd {topc 1 botc 0}         ;# PMOS: contacts down to channel m, gates up
    set n18 sky130_fd_pr__nfet_01v8
    set p18 sky130_fd_pr__pfet_01v8
    # gate contacts in one row (the generator interleaves them under
    # l = 0.26, and they would meet the contacts' straps)
    set Min [mos $n18 pa,Min {*}$up min_allc 0]
    # Mcn's pitch stretched to the input device's, so that one row of gate
    # contacts fits at l = 0.15. pc's contact columns (the generator's odd,
    # "source" ones) carry vias and metal 1 only on their channel-m tenth, li
    # below: less metal beside the neighbouring columns, for a node whose
    # current is small
    set Mcn [mos ${n18}_lvt pa,Mcn {*}$up min_allc 0 min_effl 0.25 viasrc -10]
    set Mnd [mos $n18 pa,Mnd {*}$up]
    dict with size(pa,Mbpd) {}
    if {$nf != 1} {error "Mbpd and Mbpm share a diffusion written for one finger each"}
    set Mbpx [mkdev $n18 w $w l $l nf 2 guard 0 {*}$up]
    # g2's and pre's drain columns likewise on their channel-b tenth
    set Mbn [mos ${n18}_lvt pa,Mbn {*}$dn viasrc +10]
    # the follower's contacts likewise on their channel-b quarter, far from
    # its gates (pc)
    set Mfol [mos sky130_fd_pr__nfet_03v3_nvt pa,Mfol {*}$dn viasrc +25 viadrn +25]
    set Mfs [mos $n18 pa,Mfs {*}$dn viasrc +10]
    set Mstart [mos $n18 pa,Mstart {*}$dn]
    # the load and its reference: one strip of equal fingers
    set nld [dict get $size(pa,Mld) nf]
    foreach k {w l} {
        if {[dict get $size(pa,Mld) $k] != [dict get $size(pa,Mref) $k]} {error "Mld and Mref need equal fingers"}
    }
    if {[dict get $size(pa,Mref) nf] != 2 || $nld % 4} {
        error "the strip is written for two Mref fingers amid an even number of Mld pairs"
    }
    dict with size(pa,Mld) {}
    set Mlr [mkdev ${p18}_lvt w $w l $l nf [expr {$nld+2}] guard 0 {*}$pd]
    set Mcp [mos ${p18}_lvt pa,Mcp {*}$pd viasrc +10]
    set Mbp [mos ${p18}_lvt pa,Mbp {*}$pd]
    set Mbpl [mos ${p18}_lvt pa,Mbpl {*}$pd]
    set Mbnl [mos ${p18}_lvt pa,Mbnl {*}$pd]
    set Mpn [mos ${p18}_lvt pa,Mpn {*}$pd]
    set Mcf [mos ${p18}_lvt pa,Mcf {*}$pd]
    dict with size(pa,Rf) {}
    set Rf [mkdev sky130_fd_pr__res_high_po_0p35 l $l nx $nx guard 0]

    # NMOS: the native follower keeps 1 um from thin-oxide devices
    set nnames {Mbpx Mnd Mfs Mfol Mcn Mbn Mstart}
    set ndevs [list $Mbpx $Mnd $Mfs $Mfol $Mcn $Mbn $Mstart]
    lassign [offsets $ndevs {{} {} 1.0 1.0 {} {} {}}] nxs
    # PMOS: Mbp's ring and well, then the vdd well
    set pnames {Mbp Mpn Mbpl Mcp Mbnl Mlr}
    set pdevs [list $Mbp $Mpn $Mbpl $Mcp $Mbnl $Mlr]
    set wellstep [expr {2*$ringspan + 2*$well + $wellgap}]
    lassign [offsets $pdevs [list $wellstep]] pxs
    # Mcp's middle over the middle of Mfol and Mcn, 0.15 um to the right:
    # the two cascodes' pc straps meet in channel m, and with the nine
    # follower fingers one pair stood 0.13 apart at the middle (0.01 to
    # 0.29 um to the right clears every pair)
    set fol [lindex $nxs 3]; set cn [lindex $nxs 4]
    set want [expr {($fol + $cn + [width $Mcn])/2.0 - [lindex $pxs 3] - [width $Mcp]/2.0 + 0.15}]
    set nx0 [expr {$ringspan + 0.6}]
    set px0 [expr {$nx0 + $want}]
    set pmin [expr {$ringspan + $well + 0.6}]
    if {$px0 < $pmin} {
        set nx0 [expr {$nx0 + $pmin - $px0}]; set px0 $pmin
    }

    # channel i and the input device
    channel i 0.5 1 {in}
    set yb [expr {[chanend i] + $rule(chgap) + $ringspan}]
    set ytop [expr {$yb + [height $Min]}]
    foreach n $nnames d $ndevs x $nxs {
        put $n $d [expr {$nx0 + $x}] [expr {$ytop - [height $d]}]
    }
    set nbox [unionbox $nnames]
    put Min $Min [expr {[lindex $nbox 2] + 2*$ringspan + $rule(gap)}] $yb
    foreach n $nnames {
        if {[height $dev($n)] > [height $Min]} {error "$n is taller than the input device"}
    }
    # Rf and Mcf right of the input device in a vdd well, their tops in line
    # with the row's. The resistor's implant reaches 0.46 um past its cell and
    # keeps 0.525 from the N+ tap: their ring stands off by rgap more.
    set rgap 0.7
    set tx [expr {[lindex [boxof Min] 2] + 2*$ringspan + $rgap + $well + $rule(gap)}]
    put Rf $Rf $tx [expr {$ytop - $rgap - [height $Rf]}]
    put Mcf $Mcf [expr {$tx + [width $Rf] + 1.0}] [expr {$ytop - $rgap - [height $Mcf]}]
    lassign [unionbox {Rf Mcf}] a b c e
    set tbox [list [expr {$a-$rgap}] [expr {$b-$rgap}] [expr {$c+$rgap}] [expr {$e+$rgap}]]
    # channel b under the small NMOS, clear of channel i
    channel b [expr {[lindex $nbox 1] - $ringspan - $rule(chgap)}] -1 {g2 pre vdd vss}
    if {[chanend b] < [chanend i] + 2*$rule(chgap)} {error "channel b meets channel i"}

    # channel m: NMOS-only nets below, PMOS-only above, shared ones between;
    # n1 and n3 next to their rows, so that their straps beside pc's are short.
    # vbp and ib, over Rf and Mcf alone, share tracks with nets that end
    # before them, four tracks apart.
    channel m [expr {$ytop + $ringspan + $rule(chgap)}] 1 \
        {n1 vss pre|vbp vbn nbp pc g4 g2|ib vdd n3} {vss 1.0 n1 1.0}
    set py [expr {[chanend m] + $rule(chgap) + $ringspan + $well}]
    foreach n $pnames d $pdevs x $pxs {
        put $n $d [expr {$px0 + $x}] $py
    }
    set pbox [unionbox {Mpn Mbpl Mcp Mbnl Mlr}]
    set ptop [lindex [unionbox $pnames] 3]

    # channel t: vbp far from g4, and a track's gap from ib, which runs
    # beside it the whole width (_ is no net: an empty track)
    channel t [expr {$ptop + $ringspan + $well + $rule(chgap)}] 1 {g4 ib _ vbp}

    # guard rings
    set rings {}
    lappend rings [ring [boxof Min] p m vss]
    lappend rings [ring $nbox p m vss]
    lappend rings [ring [boxof Mbp] n m n3]
    lappend rings [ring $pbox n m vdd]
    lappend rings [ring $tbox n m vdd]

    # NMOS row
    dict with size(pa,Min) {}
    sd Min m [alt $nf vss n1] 0.4
    gates Min i [same $nf in]
    dict with size(pa,Mcn) {}
    sd Mcn m [alt $nf n1 pc] 0.26 via
    gates Mcn b [same $nf g2]
    sd Mnd m {vss vbn vss}; gates Mnd b {- -}; tie Mnd 0 1; tie Mnd 1 1
    sd Mbpx m {nbp vss g4}; gates Mbpx b {- -}; tie Mbpx 0 0
    dict with size(pa,Mbn) {}
    sd Mbn b [alt $nf vss g2] 0.26 via
    gates Mbn m [same $nf n1]
    dict with size(pa,Mfol) {}
    sd Mfol b [alt $nf vdd pre] 0.26 via
    gates Mfol m [same $nf pc]
    dict with size(pa,Mfs) {}
    sd Mfs b [alt $nf vss pre] 0.26 via
    gates Mfs m [same $nf vbn]
    sd Mstart b {vdd -}; sd Mstart i {- in}
    gates Mstart m {pre}

    # PMOS row: the strip's contacts vdd n3 vdd ... ib ... n3 vdd, Mref's
    # drain tied to its gates
    set h [expr {$nld/2}]
    set cs {}
    for {set k 0} {$k <= $nld+2} {incr k} {
        lappend cs [expr {$k % 2 == 0 ? "vdd" : ($k == $h+1 ? "-" : "n3")}]
    }
    sd Mlr m $cs
    gates Mlr t [concat [same $h vbp] ib ib [same $h vbp]]
    tie Mlr $h [expr {$h+1}]; tie Mlr [expr {$h+1}] [expr {$h+1}]
    dict with size(pa,Mcp) {}
    sd Mcp m [alt $nf n3 pc] 0.26 via
    gates Mcp t [same $nf g4]
    fingers Mbp pa,Mbp m t vbp n3 nbp
    fingers Mbpl pa,Mbpl m t vbp vdd g4
    fingers Mbnl pa,Mbnl m t ib vdd g2
    fingers Mpn pa,Mpn m t ib vdd vbn

    # Rf and Mcf: terminals and gate up to channel m; Mcf's source and
    # drain tied in li to the ring's bottom side
    gates Mcf m [same [dict get $size(pa,Mcf) nf] vbp]
    tieli Mcf [lindex $rings end]
    rseries Rf t m vbp ib
    checkstraps

    # ports: vss, vdd and ib on spines at the right, beside vbp's; the input
    # on its own track, pre on its spine beside the follower
    set right -1e9
    foreach r $rings {set right [expr {max($right, [lindex $r 2])}]}
    set right [expr {$right + 1.0}]
    # the input's pin at its track's end under the input device
    set inx [lindex $::span(i,in) 1]
    set spines [list vbp/m/t $right vss/m [expr {$right + $rule(spitch)}] \
        vdd/m [expr {$right + 2*$rule(spitch)}] ib/m/t [expr {$right + 3*$rule(spitch)}]]
    # the spines between channels b and m stand in the gaps beside the
    # follower and the cascode, not over them, clear of pc
    lappend spines pre [gapx Mfs Mfol] vss/b/m [gapx Mnd Mfs] vdd/b/m [gapx Mbn Mstart]
    foreach spec {g2/b/m g4} {lappend spines $spec auto}
    array set sx [finish $spines 0.01]
    pin in 1 $inx [tracky i in] metal2
    pin pre 2 $sx(pre) [tracky b pre]
    pin ib 3 $sx(ib/m/t) [tracky t ib]
    pin vdd 4 $sx(vdd/m) [tracky m vdd]
    pin vss 5 $sx(vss/m) [tracky m vss]
}

# ----------------------------------------------------------------------------
# bias: iref rng0 rng1 ipre ish ibuf vbt vref_fb vref_sh vdd vss
# ----------------------------------------------------------------------------
# Floor plan, bottom to top:
#   passives   the four resistors as series segments in a vss ring (their
#              body is the substrate), both terminals of each on top; then
#              the two MIMs
#   channel t  the resistors' terminals and the MIMs' plates below, Mnt's
#              sources and drains (vbt, vss: the top tracks) above
#   Mnt        its 28 units in one strip, gates up, in a ring
#   channel n  row 2's sources and drains above, Mnt's gates (vbt, the
#              lowest track) below
#   row 2      the other NMOS in a ring: the cascode bias diode, the
#              reference mirrors side by side (Mnpre's two fingers either
#              side of Mn0 and Mn1, their cascodes beside), the vref_fb
#              replica, the range straps' inverters and pass gates
#   channel m  the NMOS gates, the straps' nets (gates of both), the PMOS gates
#   PMOS row   the bank on p0, all L=2, with Mp0 amid its outputs; the range
#              sources in one strip, 2 0 1 2; the straps' PMOS; one well
#   channel p  the PMOS sources and drains
# Each MIM's plates rise to channel t on short spines of their own; the ports'
# spines stand at the right, the inner nets' amid their devices.
proc draw_bias {} {
    global size rule dev
    newcell bias
    set n18 sky130_fd_pr__nfet_01v8
    set p18 sky130_fd_pr__pfet_01v8
    set ringspan [expr {$rule(ringin)+$rule(ringw)}]
    set up {topc 1 botc 0}         ;# NMOS: gates up, contacts down
    set dn {topc 0 botc 1}         ;# PMOS: gates down, contacts up

    # NMOS
    set Mnt [mos $n18 bi,Mnt {*}$up]
    dict with size(bi,Mn0) {}
    if {$nf != 1} {error "Mn0 and Mn1 share a diffusion written for one finger each"}
    set Mn01 [mkdev $n18 w $w l $l nf 2 guard 0 {*}$up]
    dict with size(bi,Mnpre) {}
    if {$nf != 2} {error "Mnpre is written as two fingers either side of Mn0 and Mn1"}
    set Mnpre [mkdev $n18 w $w l $l nf 1 guard 0 {*}$up]
    set Mn0c [mos $n18 bi,Mn0c {*}$up]
    set Mnprec [mos $n18 bi,Mnprec {*}$up]
    set Mncn [mos $n18 bi,Mncn {*}$up]
    set Mfbr [mos ${n18}_lvt bi,Mfbr {*}$up]
    set Msn [mos $n18 bi,Msw {*}$up]
    set Mvn [mos $n18 bi,Minv {*}$up]
    # PMOS: Mpsh and Mpbuf are Mp0's size, Mpfb is Mpcn's
    set Mp0 [mos ${p18}_lvt bi,Mp0 {*}$dn]
    set Mpsr [mos ${p18}_lvt bi,Mpsr {*}$dn]
    set Mpcn [mos ${p18}_lvt bi,Mpcn {*}$dn]
    dict with size(bi,Mpt) {}
    if {$nf != 4} {error "the range sources are written as one strip of four units"}
    set Mpt [mos ${p18}_lvt bi,Mpt {*}$dn]
    # an inverter's PMOS and the hold device of its strap share vdd
    dict with size(bi,Msw) {}
    set Mpi [mkdev $p18 w $w l $l nf 2 guard 0 {*}$dn]
    set Msp [mos $p18 bi,Msw {*}$dn]
    # passives
    foreach r {Rfb Rsh Rf} {
        dict with size(bi,$r) {}
        set res($r) [mkdev sky130_fd_pr__res_high_po_0p35 l $l nx $nx guard 0]
    }
    dict with size(bi,C) {}
    set cap [mkdev sky130_fd_pr__cap_mim_m3_1 w $w l $l]

    # passives: resistors in their ring, tops in line (the implant reaches
    # 0.46 um past a resistor's cell: the ring stands off by rgap more)
    set rgap 0.7
    set x0 [expr {$ringspan + 0.6}]
    set rh 0
    foreach r {Rfb Rsh Rf} {set rh [expr {max($rh, [height $res($r)])}]}
    set rtop [expr {0.6 + $ringspan + $rgap + $rh}]
    set x [expr {$x0 + $rgap}]
    foreach n {Rfb Rsh Rfsh Rffb} r {Rfb Rsh Rf Rf} {
        put $n $res($r) $x [expr {$rtop - [height $res($r)]}]
        set x [expr {$x + [width $res($r)] + 1.0}]
    }
    lassign [unionbox {Rfb Rsh Rfsh Rffb}] a b c e
    set rbox [list [expr {$a-$rgap}] [expr {$b-$rgap}] [expr {$c+$rgap}] [expr {$e+$rgap}]]
    set x [expr {[lindex $rbox 2] + $ringspan + 1.0}]
    set ctop [expr {[lindex $rbox 3] + $ringspan}]
    foreach n {Cfb Csh} {
        put $n $cap $x [expr {$ctop - [height $cap]}]
        set x [expr {$x + [width $cap] + 1.5}]
    }

    # channel t and Mnt
    # (a MIM keeps 1.34 um from unrelated metal 3: the via pads of its top
    # plate, on the lowest tracks, stand 1.6 um above its cell)
    set tch {vbt vss nfb vsh_raw vfb_raw vref_fb vref_sh}
    set ttop [expr {$ctop + 1.6 + ([llength $tch]-1)*$rule(pitch)}]
    channel t $ttop -1 $tch
    put Mnt $Mnt $x0 [expr {$ttop + $rule(track)/2.0 + $rule(chgap) + $ringspan}]

    # channel n and row 2
    set nch {vss vcn n0 iref p0 npre ipre nfb vfb_raw rng0b g1 rng1b g2 vbt}
    set ntop [expr {[lindex [boxof Mnt] 3] + $ringspan + $rule(chgap) + $rule(track)/2.0 \
        + ([llength $nch]-1)*$rule(pitch)}]
    channel n $ntop -1 $nch
    set ny [expr {$ntop + $rule(track)/2.0 + $rule(chgap) + $ringspan}]
    set nnames {Mncn Mn0c MnpreL Mn01 MnpreR Mnprec Mfbr Mi0n Ms1n Mi1n Ms2n}
    set ndevs [list $Mncn $Mn0c $Mnpre $Mn01 $Mnpre $Mnprec $Mfbr $Mvn $Msn $Mvn $Msn]
    set x $x0
    foreach n $nnames d $ndevs {
        put $n $d $x $ny
        set x [expr {$x + [width $d] + $rule(gap)}]
    }
    set nbox [unionbox $nnames]

    # channel m and the PMOS row, tops in line
    channel m [expr {[lindex $nbox 3] + $ringspan + $rule(chgap)}] 1 \
        {vcn iref vfb_raw rng0 rng1 rng0b rng1b g1 g2 p0}
    set pnames {Mpsh Mpcn Mpsr Mp0 Mpfb Mpbuf Mpt Mpi0 Ms1p Mpi1 Ms2p}
    set pdevs [list $Mp0 $Mpcn $Mpsr $Mp0 $Mpcn $Mp0 $Mpt $Mpi $Msp $Mpi $Msp]
    set ph 0
    foreach d $pdevs {set ph [expr {max($ph, [height $d])}]}
    set py [expr {[chanend m] + $rule(chgap) + $ringspan + 0.18}]
    set x [expr {$x0 + 0.18}]
    foreach n $pnames d $pdevs {
        put $n $d $x [expr {$py + $ph - [height $d]}]
        set x [expr {$x + [width $d] + $rule(gap)}]
    }
    set pbox [unionbox $pnames]
    channel p [expr {[lindex $pbox 3] + $ringspan + 0.18 + $rule(chgap)}] 1 \
        {p0 vcn ish ibuf vfb_raw vsh_raw vbt rng0b g1 rng1b g2 vdd}

    # guard rings
    ring $rbox p t vss
    ring [boxof Mnt] p t vss
    ring $nbox p n vss
    ring $pbox n p vdd

    # Mnt: a diode of 28 units
    dict with size(bi,Mnt) {}
    sd Mnt t [alt $nf vss vbt]
    gates Mnt n [same $nf vbt]
    # row 2
    fingers Mncn bi,Mncn n m vcn vss vcn
    fingers Mn0c bi,Mn0c n m vcn n0 iref
    sd MnpreL n {vss npre}; gates MnpreL m {iref}
    sd Mn01 n {n0 vss p0}; gates Mn01 m {iref iref}
    sd MnpreR n {npre vss}; gates MnpreR m {iref}
    fingers Mnprec bi,Mnprec n m vcn npre ipre
    fingers Mfbr bi,Mfbr n m vfb_raw nfb vfb_raw
    sd Mi0n n {vss rng0b}; gates Mi0n m {rng0}
    sd Ms1n n {p0 g1}; gates Ms1n m {rng0}
    sd Mi1n n {vss rng1b}; gates Mi1n m {rng1}
    sd Ms2n n {p0 g2}; gates Ms2n m {rng1}
    # PMOS row
    fingers Mpsh bi,Mp0 p m p0 vdd ish
    fingers Mpcn bi,Mpcn p m p0 vdd vcn
    fingers Mpsr bi,Mpsr p m p0 vdd vsh_raw
    fingers Mp0 bi,Mp0 p m p0 vdd p0
    fingers Mpfb bi,Mpcn p m p0 vdd vfb_raw
    fingers Mpbuf bi,Mp0 p m p0 vdd ibuf
    sd Mpt p [alt 4 vdd vbt]; gates Mpt m {g2 p0 g1 g2}
    sd Mpi0 p {rng0b vdd g1}; gates Mpi0 m {rng0 rng0}
    sd Ms1p p {p0 g1}; gates Ms1p m {rng0b}
    sd Mpi1 p {rng1b vdd g2}; gates Mpi1 m {rng1 rng1}
    sd Ms2p p {p0 g2}; gates Ms2p m {rng1b}
    # resistors, both terminals up to channel t
    rseries Rfb t t nfb vss
    rseries Rsh t t vsh_raw vss
    rseries Rfsh t t vsh_raw vref_sh
    rseries Rffb t t vfb_raw vref_fb
    checkstraps

    # ports' spines at the right of row 2 and the PMOS row; each MIM's
    # plates on spines of their own over it (bottom plate to vss, top plate
    # to its reference), clear of its bottom plate's metal-4 tap at its right
    set right [expr {max([lindex $nbox 2], [lindex $pbox 2]) + $ringspan + 1.0}]
    set spines {}
    set k 0
    set ports {iref rng0 rng1 ipre ish ibuf vbt vref_fb vref_sh vdd vss}
    foreach net {vss vdd vbt iref rng0 rng1 ipre ish ibuf vref_fb vref_sh} {
        lappend spines $net [expr {$right + $k*$rule(spitch)}]
        incr k
    }
    foreach n {Cfb Csh} net {vref_fb vref_sh} {
        lassign [boxof $n] cx1
        set mx($n,vss) [expr {$cx1 + 1.0}]
        set mx($n,top) [expr {$cx1 + 1.0 + 2*$rule(spitch)}]
        lappend spines vss/t $mx($n,vss) $net/t $mx($n,top)
    }
    foreach net {vcn p0 vfb_raw nfb vsh_raw g1 g2 rng0b rng1b} {lappend spines $net auto}
    array set sx [finish $spines]

    foreach n {Cfb Csh} net {vref_fb vref_sh} {
        # bottom plate: the vss spine down to its metal 3
        set bot [mimbot $n]
        set yv [tracky t vss]
        rect m3 [expr {$mx($n,vss)-0.2}] [expr {[lindex $bot 3]-0.5}] [expr {$mx($n,vss)+0.2}] $yv
        # top plate: metal 4 from the plate up to a via on its spine
        lassign [mimtop $n] tx1 ty1 tx2 ty2
        set yt [tracky t $net]
        set xt $mx($n,top)
        via3 $xt $yt
        rect m4 [expr {$xt-0.3}] [expr {$ty2-1.0}] [expr {$xt+0.3}] [expr {$yt+0.26}]
    }

    foreach net $ports {
        set idx [expr {[lsearch $ports $net] + 1}]
        foreach ch {n m p t} {
            if {[hastrack $ch $net]} break
        }
        pin $net $idx $sx($net) [tracky $ch $net]
    }
}

# a rectangle of placed device name's own cell, where it now stands
proc placed {name r} {
    global dev
    lassign [dict get $dev($name) origin] ox oy
    lassign $r x1 y1 x2 y2
    if {[dict get $dev($name) flip]} {
        list [expr {$ox-$x2}] [expr {$y1+$oy}] [expr {$ox-$x1}] [expr {$y2+$oy}]
    } else {
        list [expr {$x1+$ox}] [expr {$y1+$oy}] [expr {$x2+$ox}] [expr {$y2+$oy}]
    }
}

# the first rectangle of a layer in a device's own cell
proc cellrect {d layer} {
    foreach {l x1 y1 x2 y2} [dict get $d rects] {
        if {$l eq $layer} {return [list $x1 $y1 $x2 $y2]}
    }
    error "[dict get $d cell]: no $layer"
}

# the MIM's bottom plate: its largest metal-3 rectangle, placed
proc mimbot {name} {
    global dev
    set d [dict get $dev($name) src]
    set best {}; set area 0
    foreach {layer x1 y1 x2 y2} [dict get $d rects] {
        if {$layer ne "metal3"} continue
        set a [expr {($x2-$x1)*($y2-$y1)}]
        if {$a > $area} {set area $a; set best [list $x1 $y1 $x2 $y2]}
    }
    if {$best eq ""} {error "$name: no bottom plate"}
    placed $name $best
}

# the MIM's top plate (its contact to metal 4), placed
proc mimtop {name} {
    global dev
    placed $name [cellrect [dict get $dev($name) src] mimcapcontact]
}

# ----------------------------------------------------------------------------
drc off
snap internal
# the folder is build output: start from nothing, so no old cell is read
file delete -force build/layout
file mkdir build/layout
cd build/layout
if {[catch {draw_feedback; draw_preamp; draw_bias} err]} {
    puts stderr "core.tcl: $err\n$::errorInfo"
    exit 1
}
writeall force
quit -noprompt
