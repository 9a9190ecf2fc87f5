# Geometry shared by the block scripts: rectangles, vias, taps, placed generator cells, their
# terminals and tracks, supply straps and pins.
# Units are um. ::H is the sign of y (1, or -1 for a half drawn mirrored about y = 0).

set H 1
set pn 0

# OPEN AND SAVE A CELL
# Each block works in its own folder under build/layout, because Magic writes every subcell's .mag
# into the current directory; the GDS goes to build/layout/CELL.gds.
proc start {cell} {
    file mkdir build/layout/$cell
    cd build/layout/$cell
    drc off
    snap internal
    load $cell
    box 0 0 0 0
}

proc finish {cell} {
    select top cell
    puts "$cell bbox [box values]"
    writeall force
    gds write ../$cell.gds
    quit -noprompt
}

# SHAPES
proc I {v} { return [expr {int(round($v * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    set ya [expr {$::H * $y1}]
    set yb [expr {$::H * $y2}]
    box [I [expr {min($x1,$x2)}]] [I [expr {min($ya,$yb)}]] [I [expr {max($x1,$x2)}]] [I [expr {max($ya,$yb)}]]
    paint $layer
}

proc via1at {x y} { rect via1 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}] }
proc via2at {x y} { rect via2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}] }
proc via3at {x y} { rect via3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}] }

# metal3 drop from a terminal (m1 or m2) to a target (m1 or m2)
proc drop {x y1 l1 y2 l2} {
    rect m3 [expr {$x-0.2}] [expr {min($y1,$y2)-0.2}] [expr {$x+0.2}] [expr {max($y1,$y2)+0.2}]
    foreach {y l} [list $y1 $l1 $y2 $l2] {
        via2at $x $y
        if {$l eq "m1"} { via1at $x $y }
    }
}

# substrate (p) or well (n) tap strip: diffusion, contacts, li and metal1
proc tap {kind x1 y1 x2 y2} {
    rect ${kind}tap $x1 $y1 $x2 $y2
    rect ${kind}tapc [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    rect li $x1 $y1 $x2 $y2
    rect mcon [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    rect m1 $x1 $y1 $x2 $y2
}

# GENERATOR CELLS
# place a kit generator cell centred at (xc, yc); returns its height
proc place {name dev xc yc params} {
    box 0 0 0 0
    magic::gencell sky130::$dev $name {*}$params
    select cell $name
    set b [box values]
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 2}]
    set cy [expr {([lindex $b 1] + [lindex $b 3]) / 2}]
    move [expr {[I $xc] - $cx}] [expr {[I [expr {$::H * $yc}]] - $cy}]
    if {$::H < 0} { upsidedown }
    select clear
    return [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}]
}

# GENERATOR UNITS, mirrored halves
# terminals to route: H, x, y (half), layer, target
set terms {}
proc term {x y l tgt} { lappend ::terms [list $::H $x $y $l $tgt] }

# the kit's MOS device of type n or p, and its finger pitch
proc fet {type} { return [expr {$type eq "p" ? "sky130_fd_pr__pfet_01v8" : "sky130_fd_pr__nfet_01v8_lvt"}] }
proc pitch {l} { return [expr {$l <= 0.15 ? 0.48 : $l + 0.29}] }

# MOS unit (type n or p) centred at xc with its channel-side edge up from yrow; the gates joined
# by a poly bar and a metal1 bar on the channel side. Returns its top, the strips' levels (sy
# sources, dy drains; one level under 1 um of width), the gate bars' gy and fy, and its shape
proc mosunit {name type w l nf xc yrow {opts {}}} {
    set yc [expr {$yrow + 0.6 + $w / 2.0}]
    set h [place $name [fet $type] $xc $yc [list w $w l $l nf $nf guard 0 {*}$opts]]
    set p [pitch $l]
    set x0 [expr {$xc - $nf * $p / 2.0}]
    set xn [expr {$xc + $nf * $p / 2.0}]
    set e [expr {$yc - $w / 2.0}]
    set hh [expr {max($l, 0.33) / 2.0}]
    set g0 [expr {$x0 + $p / 2.0 - $hh}]
    set g1 [expr {$xn - $p / 2.0 + $hh}]
    if {$type eq "p"} {
        rect poly $g0 [expr {$e-0.485}] $g1 [expr {$e-0.11}]
        set gy [expr {$e - 0.35}]
    } else {
        rect poly $g0 [expr {$e-0.44}] $g1 [expr {$e-0.11}]
        set gy [expr {$e - 0.31}]
    }
    set gx [expr {max($xn - $xc + 0.13, 0.7)}]
    rect m1 [expr {$xc-$gx}] [expr {$gy-0.15}] [expr {$xc+$gx}] [expr {$gy+0.15}]
    # the far-side gate pads joined too, or each is under the metal1 minimum area
    set fy [expr {2 * $yc - $gy}]
    rect m1 [expr {$xc-$gx}] [expr {$fy-0.15}] [expr {$xc+$gx}] [expr {$fy+0.15}]
    if {$w >= 1.0} {
        set sy [expr {$yc - 0.275}]
        set dy [expr {$yc + 0.275}]
    } else {
        set sy $yc
        set dy $yc
    }
    return [list top [expr {$yc + $h / 2.0}] sy $sy dy $dy gy $gy fy $fy \
        w $w nf $nf p $p x0 $x0 xn $xn xc $xc yc $yc]
}

# sources (even strips) and drains (odd strips) on metal2 bars; drain 0 leaves the drain bar to
# the caller. Under 1 um of width both strips on one level, each bar out to its own side.
proc mosbars {u {drain 1}} {
    dict with u {}
    if {$w < 1.0} {
        rect via1 [expr {$x0-0.13}] [expr {$yc-0.175}] [expr {$x0+0.13}] [expr {$yc+0.175}]
        rect via1 [expr {$xn-0.13}] [expr {$yc-0.175}] [expr {$xn+0.13}] [expr {$yc+0.175}]
        rect m2 [expr {$xc-2.3}] [expr {$yc-0.175}] [expr {$x0+0.13}] [expr {$yc+0.175}]
        rect m2 [expr {$xn-0.13}] [expr {$yc-0.175}] [expr {$xc+2.3}] [expr {$yc+0.175}]
        return
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $p}]
        set y [expr {$k % 2 ? $dy : $sy}]
        rect via1 [expr {$x-0.13}] [expr {$y-0.175}] [expr {$x+0.13}] [expr {$y+0.175}]
    }
    rect m2 [expr {min($x0-0.13, $xc-2.3)}] [expr {$sy-0.175}] [expr {$xn+0.13}] [expr {$sy+0.175}]
    if {$drain} {
        rect m2 [expr {$x0-0.13}] [expr {$dy-0.175}] [expr {max($xn+0.13, $xc+2.3)}] [expr {$dy+0.175}]
    }
}

# MOS unit with its bars and terminals; nets {D G S}, "" for none; sh shifts the drops so that
# they pass those of the mirrored unit
proc mos {name type w l nf xc yrow nets sh {opts {}}} {
    set u [mosunit $name $type $w $l $nf $xc $yrow $opts]
    mosbars $u
    lassign $nets nd ng ns
    if {$nd ne ""} { term [expr {$xc + 1.6 + $sh}] [dict get $u dy] m2 $nd }
    if {$ng ne ""} { term [expr {$xc + $sh}] [dict get $u gy] m1 $ng }
    if {$ns ne ""} { term [expr {$xc - 1.6 + $sh}] [dict get $u sy] m2 $ns }
    return $u
}

# poly resistor unit centred at xc, its channel-side end at yrow, heads at the channel side (b)
# and the far side (t); nets {t b}, "" for none, each dropped at xc + its column's offset in cols
proc res {name dev l xc yrow nets sh {cols {-0.8 0.8}}} {
    box 0 0 0 0
    set h [place $name $dev $xc 0 [list l $l guard 0]]
    set yc [expr {$yrow + $h / 2.0}]
    select cell $name
    move 0 [I [expr {$::H * $yc}]]
    select clear
    set yt [expr {$yc + $h / 2.0 - 1.08}]
    set yb [expr {$yc - $h / 2.0 + 1.08}]
    lassign $nets nt nb
    lassign $cols ct cb
    if {$nt ne ""} { term [expr {$xc + $ct + $sh}] $yt m1 $nt }
    if {$nb ne ""} { term [expr {$xc + $cb + $sh}] $yb m1 $nb }
    return [list top [expr {$yc + $h / 2.0}] yt $yt yb $yb]
}

# NETS AND TRACKS
# mirror: P net -> N net; trackk: a P net's track, k at 0.8 um pitch above the axis, its N net's
# mirrored below
proc mirrors {pairs tracks} {
    array set ::mirror $pairs
    array set ::trackk $tracks
    foreach {p n} $pairs {
        if {$p ne $n && [info exists ::trackk($p)]} { set ::trackk($n) [expr {-$::trackk($p)}] }
        set ::mirror($n) $p
    }
}
proc side {net slot} {
    # slot A holds the half's own side, slot B the other
    set own [expr {($::H > 0) == ($slot eq "A")}]
    if {$own || $net eq ""} { return $net }
    return $::mirror($net)
}
proc sides {nets slot} {
    set out {}
    foreach n $nets { lappend out [side $n $slot] }
    return $out
}
proc tracky {net} { return [expr {0.8 * $::trackk($net)}] }

# every terminal dropped to its target: the level {y layer} (half) given for its net in levels,
# or else its net's track, whose columns gather in trk
proc route {levels} {
    foreach t $::terms {
        lassign $t h x y l tgt
        set ::H $h
        if {[dict exists $levels $tgt]} {
            drop $x $y $l {*}[dict get $levels $tgt]
        } else {
            drop $x $y $l [expr {$h * [tracky $tgt]}] m2
            lappend ::trk($tgt) $x
        }
    }
    set ::H 1
}

# the tracks on metal2 across their columns; starts and ends give a net's track other ends
proc tracks {starts ends} {
    foreach net [array names ::trk] {
        set xs [lsort -real $::trk($net)]
        set x1 [expr {[lindex $xs 0] - 0.2}]
        set x2 [expr {[lindex $xs end] + 0.2}]
        if {[dict exists $starts $net]} { set x1 [dict get $starts $net] }
        if {[dict exists $ends $net]} { set x2 [dict get $ends $net] }
        set y [tracky $net]
        rect m2 $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}]
    }
}

# SUPPLIES
# ptaps in both halves: the inner strip from x1 to x2 up from y1, a post up to y2 at every x in posts
proc ptaps {x1 x2 y1 posts y2} {
    foreach ::H {1 -1} {
        tap p $x1 $y1 $x2 [expr {$y1+0.6}]
        foreach x $posts { tap p $x $y1 [expr {$x+0.6}] $y2 }
    }
    set ::H 1
}

# metal3 trunk at x joining the two halves' straps at +-y, the strap on layer l (m1 or m2)
proc trunk {x y l} {
    rect m3 [expr {$x-0.2}] [expr {-$y}] [expr {$x+0.2}] $y
    foreach yy [list $y [expr {-$y}]] {
        via2at $x $yy
        if {$l eq "m1"} { via1at $x $yy }
    }
}

# straps in both halves from x1 to x2, VSS on a ptap strip (metal1) and VDD on metal2, and
# their trunks at x0 - 1 (VSS) and x0 - 2 (VDD)
proc straps {x1 x2 yvss yvdd x0} {
    foreach ::H {1 -1} {
        tap p $x1 [expr {$yvss-1.0}] $x2 [expr {$yvss+1.0}]
        rect m2 $x1 [expr {$yvdd-1.0}] $x2 [expr {$yvdd+1.0}]
    }
    set ::H 1
    trunk [expr {$x0-1.0}] $yvss m1
    trunk [expr {$x0-2.0}] $yvdd m2
}

# wide metal3 riser from a source bar at sy to the VSS strap at yvss (half), vias every 0.8 um
# from x + dl to x
proc riser {x dl sy yvss} {
    rect m3 [expr {$x+$dl-0.3}] [expr {$sy-0.3}] [expr {$x+0.3}] [expr {$yvss+0.3}]
    for {set dx $dl} {$dx < 0.05} {set dx [expr {$dx + 0.8}]} {
        via2at [expr {$x+$dx}] $sy
        via2at [expr {$x+$dx}] $yvss
        via1at [expr {$x+$dx}] $yvss
    }
}

# PORTS
# a labelled port on metal in the top cell, numbered in the order drawn
proc pin {name layer x1 y1 x2 y2} {
    incr ::pn
    box [I $x1] [I $y1] [I $x2] [I $y2]
    label $name c $layer
    port make $::pn
}
# a port at x on a track, 0.4 um long; ports on the straps at their left ends
proc trackpin {net x} {
    set y [tracky $net]
    pin $net m2 $x [expr {$y-0.2}] [expr {$x+0.4}] [expr {$y+0.2}]
}
proc strappins {xvdd yvdd xvss yvss} {
    pin VDD m2 $xvdd [expr {$yvdd-1.0}] [expr {$xvdd+0.4}] [expr {$yvdd+1.0}]
    pin VSS m1 $xvss [expr {$yvss-1.0}] [expr {$xvss+0.4}] [expr {$yvss+1.0}]
}
