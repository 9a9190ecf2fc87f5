# FLOORPLAN
# Three device rows in each half, mirrored about y = 0, with the routing channel between the
# halves; the cell is as narrow as its rows allow, because the input and output tracks span it.
# First row: the input pair as a cross-quad (top D A B D, bottom D B A D), its dummies tied on
# metal1 to the inner tap strip. Second row, over the pair: each side's load between two
# dummies, OUTP's in the top half and OUTN's mirrored below. Third row: the tail units across
# the pair's width and the IB diode (its dummy in the top half). P nets run on tracks above the
# axis, N nets on the mirrored tracks below it, inputs nearest the axis. TAIL stays out of the
# channel: a bar along the pair's sources in each half, joined to the tail drains by one column
# at the left edge. IB runs on the far side of the third row. Terminals drop to their tracks on
# metal3; the tail sources rise to the VSS strap, the loads to the VDD strap.
# Units: um; y in "half" coordinates is mirrored with the half's sign H.

source layout/geom.tcl
start la_stage

# terminals to route: H, x, y (half), layer, target
set terms {}
set stub 0
set tied 0
proc term {x y l tgt} { lappend ::terms [list $::H $x $y $l $tgt] }

# MOS unit centred at xc with its channel-side edge up from yrow; nets {D G S};
# sh shifts the drops so that they pass those of the mirrored unit
proc mos {name w l nf xc yrow nets sh {opts {}}} {
    set yc [expr {$yrow + 0.6 + $w / 2.0}]
    set h [place $name sky130_fd_pr__nfet_01v8_lvt $xc $yc [list w $w l $l nf $nf guard 0 {*}$opts]]
    set p [expr {$l <= 0.15 ? 0.48 : $l + 0.29}]
    set x0 [expr {$xc - $nf * $p / 2.0}]
    set xn [expr {$xc + $nf * $p / 2.0}]
    set e [expr {$yc - $w / 2.0}]
    # gates: poly bar and metal1 bar on the channel side
    set hh [expr {max($l, 0.33) / 2.0}]
    set g0 [expr {$x0 + $p / 2.0 - $hh}]
    set g1 [expr {$xn - $p / 2.0 + $hh}]
    rect poly $g0 [expr {$e-0.44}] $g1 [expr {$e-0.11}]
    set gy [expr {$e - 0.31}]
    set gx [expr {max($xn - $xc + 0.13, 0.7)}]
    rect m1 [expr {$xc-$gx}] [expr {$gy-0.15}] [expr {$xc+$gx}] [expr {$gy+0.15}]
    # the far-side gate pads joined too, or each is under the metal1 minimum area
    set fy [expr {2 * $yc - $gy}]
    rect m1 [expr {$xc-$gx}] [expr {$fy-0.15}] [expr {$xc+$gx}] [expr {$fy+0.15}]
    set sy [expr {$yc - 0.275}]
    set dy [expr {$yc + 0.275}]
    if {$::tied} {
        # a dummy: every strip on metal1 down to the gate bar, the bar down to the inner tap strip
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$x0 + $k * $p}]
            rect m1 [expr {$x-0.13}] $gy [expr {$x+0.13}] $yc
        }
        rect m1 [expr {$xc-0.3}] [expr {$::yrow0-0.8}] [expr {$xc+0.3}] $gy
        return [list top [expr {$yc + $h / 2.0}] sy $sy dy $dy gy $gy fy $fy]
    }
    # sources (even strips) and drains (odd strips) on metal2 bars
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $p}]
        set y [expr {$k % 2 ? $dy : $sy}]
        rect via1 [expr {$x-0.13}] [expr {$y-0.175}] [expr {$x+0.13}] [expr {$y+0.175}]
    }
    rect m2 [expr {min($x0-0.13, $xc-2.3)}] [expr {$sy-0.175}] [expr {$xn+0.13}] [expr {$sy+0.175}]
    if {!$::stub} {
        rect m2 [expr {$x0-0.13}] [expr {$dy-0.175}] [expr {max($xn+0.13, $xc+2.3)}] [expr {$dy+0.175}]
    }
    lassign $nets nd ng ns
    if {$nd ne ""} { term [expr {$xc + 1.6 + $sh}] $dy m2 $nd }
    if {$ng ne ""} { term [expr {$xc + $sh}] $gy m1 $ng }
    if {$ns ne ""} { term [expr {$xc - 1.6 + $sh}] $sy m2 $ns }
    return [list top [expr {$yc + $h / 2.0}] sy $sy dy $dy gy $gy fy $fy]
}

# input-pair unit: the drain strip drops from a stub out past the unit's edge, the gate from
# its bar inside the unit; drain and gate change sides between the halves, so that each
# crossing drop runs beside a drop of its own phase
proc pairunit {name xc yrow nets} {
    set ::stub 1
    set r [mos $name 4.5 0.15 2 $xc $yrow {"" "" ""} 0 {viadrn 40 viasrc 40}]
    set ::stub 0
    set dy [dict get $r dy]
    set gy [dict get $r gy]
    set sy [dict get $r sy]
    set s [expr {$::H > 0 ? 1 : -1}]
    rect m2 [expr {min($xc-0.13, $xc+1.4*$s)}] [expr {$dy-0.2}] [expr {max($xc+0.13, $xc+1.4*$s)}] [expr {$dy+0.2}]
    lassign $nets nd ng ns
    term [expr {$xc + 1.2 * $s}] $dy m2 $nd
    term [expr {$xc - 0.4 * $s}] $gy m1 $ng
    set ::ytail $sy
    set ::xtail [expr {$xc + 0.61}]
    return $r
}

# poly resistor unit, heads at the channel side (b) and the far side (t); nets {t b}
proc res {name w l xc yrow nets sh} {
    box 0 0 0 0
    set h [place $name sky130_fd_pr__res_high_po_2p85 $xc 0 [list l $l guard 0]]
    set yc [expr {$yrow + $h / 2.0}]
    select cell $name
    move 0 [I [expr {$::H * $yc}]]
    select clear
    set yt [expr {$yc + $h / 2.0 - 1.08}]
    set yb [expr {$yc - $h / 2.0 + 1.08}]
    lassign $nets nt nb
    if {$nt eq "VSSD"} {
        # a dummy: both heads on one column to the VSS strap
        term [expr {$xc - 0.8}] $yt m1 VSS
        term [expr {$xc - 0.8}] $yb m1 VSS
    } else {
        term [expr {$xc - 0.8 + $sh}] $yt m1 $nt
        term [expr {$xc + 0.8 + $sh}] $yb m1 [side $nb A]
    }
    return [list top [expr {$yc + $h / 2.0}]]
}

# NETS AND TRACKS
# P net -> N net; tracks at 0.8 um pitch, each input beside its own side's output and 1.2 um
# from the other input
array set mirror {OUTP OUTN INP INN TAIL TAIL IB IB VDD VDD VSS VSS}
array set trackk {INP 1 OUTP 2}
foreach {p n} [array get mirror] {
    if {$p ne $n && [info exists trackk($p)]} { set trackk($n) [expr {-$trackk($p)}] }
    set mirror($n) $p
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

set yrow0 4.0
set X0 0.0
set yvss 40.96
set yvdd 43.96
set qbound [list $X0]
set xtc [expr {$X0 + 1.2}]
set x [expr {$X0 + 1.4}]

# INPUT PAIR, cross-quad; unit a nets {D G S} = M1 on the top row. The generator covers
# 40 % of each drain strip with metal1, which keeps that much coupling off the outputs.
# The slots are as narrow as the drops' columns allow, which sets the tracks' length.
set sw 3.2
set i 0
foreach slot {D A B D} {
    set xc [expr {$x + $sw / 2.0}]
    foreach H {1 -1} {
        set ::H $H
        set tag [expr {$H > 0 ? "t" : "b"}]
        if {$slot eq "D"} {
            set ::tied 1
            set r [mos M_${tag}$i 4.5 0.15 1 $xc $yrow0 {"" "" ""} 0]
            set ::tied 0
        } else {
            set r [pairunit M_${tag}$i $xc $yrow0 [sides {OUTN INP TAIL} $slot]]
        }
        set pairtop [dict get $r top]
    }
    set xslot($slot$i) $xc
    set x [expr {$x + $sw}]
    incr i
}
set xpair [expr {$x + 0.8}]

# LOADS, over the pair: each side's load between two dummies, its channel-side head down
# beside the pair's last drops
set yrow2 [expr {$pairtop + 0.9}]
set rw 4.45
set xrl [expr {$xslot(B2) + 1.2}]
set loadtop 0
foreach H {1 -1} {
    set ::H $H
    set tag [expr {$H > 0 ? "t" : "b"}]
    foreach k {-1 0 1} {
        set xc [expr {$xrl + $k * $rw}]
        if {$k == 0} {
            set r [res R_$tag 2.85 4.49 $xc $yrow2 {VDD OUTP} 0]
        } else {
            set r [res RD_$tag$k 2.85 4.49 $xc $yrow2 {VSSD VSSD} 0]
        }
        set loadtop [dict get $r top]
    }
}

# TAIL UNITS AND IB DIODE, over the loads (the top half holds the diode's dummy); their drains
# join on metal2 and drop once, at the left edge, to the pair's source level in both halves.
# IB reaches the gates by their far-side pads, on a metal2 line in each half.
set yrow3 [expr {$loadtop + 0.9}]
set xtl [expr {$X0 + 4.0}]
set xtr [expr {$xtl + 4.9}]
set xm [expr {$xtr + 5.35}]
set tails {}
foreach H {1 -1} {
    set ::H $H
    set tag [expr {$H > 0 ? "t" : "b"}]
    set r [mos MTL_$tag 8 0.5 5 $xtl $yrow3 {"" "" ""} 0]
    via1at $xtl [dict get $r fy]
    lappend tails $H $xtl $r
    set r [mos MTR_$tag 8 0.5 4 $xtr $yrow3 {"" "" ""} 0]
    via1at $xtr [dict get $r fy]
    lappend tails $H $xtr $r
    set dy3 [dict get $r dy]
    rect m2 [expr {$xtc-0.2}] [expr {$dy3-0.175}] [expr {$xtr+1.71}] [expr {$dy3+0.175}]
    if {$H > 0} {
        set r [mos MB_$tag 8 0.5 1 $xm $yrow3 {VSS VSS VSS} 0]
    } else {
        set r [mos MB_$tag 8 0.5 1 $xm $yrow3 {"" "" VSS} 0]
        set yib [dict get $r fy]
        drop [expr {$xm + 1.6}] [dict get $r dy] m2 $yib m2
        via1at $xm $yib
    }
}
set x [expr {max($xpair, $xrl + $rw + 1.425 + 0.8, $xm + 2.3 + 0.8)}]
lappend qbound $x
set xend [expr {$x + 0.6}]

# CELL EDGES: ports and straps on the left and right edges
set xl [expr {$X0 - 3.0}]
set xr [expr {$xend + 1.0}]
set xib [expr {$X0 + 0.3}]

# ROUTE EVERY TERMINAL
foreach t $terms {
    lassign $t h x y l tgt
    set ::H $h
    switch -- $tgt {
        VSS     { drop $x $y $l $yvss m1 }
        VDD     { drop $x $y $l $yvdd m2 }
        default {
            set yt [expr {$h * 0.8 * $trackk($tgt)}]
            drop $x $y $l $yt m2
            lappend trk($tgt) $x
        }
    }
}
set H 1

# TAIL SOURCES: a wide metal3 riser from each source bar to the VSS strap
foreach {h xt r} $tails {
    set ::H $h
    set sy [dict get $r sy]
    rect m3 [expr {$xt-1.9}] [expr {$sy-0.3}] [expr {$xt+0.3}] [expr {$yvss+0.3}]
    foreach dx {-1.6 -0.8 0.0} {
        via2at [expr {$xt+$dx}] $sy
        via2at [expr {$xt+$dx}] $yvss
        via1at [expr {$xt+$dx}] $yvss
    }
}
set H 1

# TRACKS; inputs run out to the left edge, outputs to the right edge
foreach net [array names trk] {
    set xs [lsort -real $trk($net)]
    set x1 [expr {[lindex $xs 0] - 0.2}]
    set x2 [expr {[lindex $xs end] + 0.2}]
    if {$net in {INP INN}} { set x1 $xl }
    if {$net in {OUTP OUTN}} { set x2 $xr }
    set y [expr {0.8 * $trackk($net)}]
    rect m2 $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}]
}
# TAIL: a bar in each half along the pair's source bars, one column joins them to the
# tail units' drains at the left edge
foreach H {1 -1} {
    set ::H $H
    rect m2 [expr {$xtc-0.2}] [expr {$ytail-0.175}] $xtail [expr {$ytail+0.175}]
}
set H 1
rect m3 [expr {$xtc-0.2}] [expr {-$dy3-0.2}] [expr {$xtc+0.2}] [expr {$dy3+0.2}]
foreach y [list $dy3 $ytail [expr {-$ytail}] [expr {-$dy3}]] { via2at $xtc $y }
# IB lines over the far-side gate pads, and the riser that joins them to the bottom edge
foreach {y x2} [list $yib [expr {$xtr+0.2}] [expr {-$yib}] [expr {$xm+1.8}]] {
    rect m2 [expr {$xib-0.2}] [expr {$y-0.2}] $x2 [expr {$y+0.2}]
    via2at $xib $y
}
rect m3 [expr {$xib-0.2}] [expr {-$yvdd-1.0}] [expr {$xib+0.2}] [expr {$yib+0.2}]

# SUBSTRATE TAPS AND STRAPS, both halves
foreach H {1 -1} {
    set ::H $H
    # ptap ring: inner strip, outer strip (the VSS strap), a post at every group edge
    tap p $X0 [expr {$yrow0-1.1}] $xend [expr {$yrow0-0.5}]
    tap p $xl [expr {$yvss-1.0}] $xr [expr {$yvss+1.0}]
    foreach qb $qbound { tap p $qb [expr {$yrow0-1.1}] [expr {$qb+0.6}] [expr {$yvss-1.0}] }
    # VDD strap on metal2
    rect m2 $xl [expr {$yvdd-1.0}] $xr [expr {$yvdd+1.0}]
}
set H 1
# left trunks join the halves' straps
rect m3 [expr {$X0-1.2}] [expr {-$yvss}] [expr {$X0-0.8}] $yvss
rect m3 [expr {$X0-2.2}] [expr {-$yvdd}] [expr {$X0-1.8}] $yvdd
foreach y [list $yvss [expr {-$yvss}]] { via2at [expr {$X0-1.0}] $y; via1at [expr {$X0-1.0}] $y }
foreach y [list $yvdd [expr {-$yvdd}]] { via2at [expr {$X0-2.0}] $y }

# PORTS, on metal in the top cell
foreach net {INP INN} {
    set y [expr {0.8 * $trackk($net)}]
    pin $net m2 $xl [expr {$y-0.2}] [expr {$xl+0.4}] [expr {$y+0.2}]
}
foreach net {OUTP OUTN} {
    set y [expr {0.8 * $trackk($net)}]
    pin $net m2 [expr {$xr-0.4}] [expr {$y-0.2}] $xr [expr {$y+0.2}]
}
pin IB m3 [expr {$xib-0.2}] [expr {-$yvdd-1.0}] [expr {$xib+0.2}] [expr {-$yvdd-0.6}]
pin VDD m2 $xl [expr {$yvdd-1.0}] [expr {$xl+0.4}] [expr {$yvdd+1.0}]
pin VSS m1 $xl [expr {$yvss-1.0}] [expr {$xl+0.4}] [expr {$yvss+1.0}]

finish la_stage
