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

# a dummy of the pair: every strip on metal1 down to the gate bar, the bar down to the inner
# tap strip
proc dummy {name xc yrow} {
    set u [mosunit $name n 4.5 0.15 1 $xc $yrow]
    dict with u {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $p}]
        rect m1 [expr {$x-0.13}] $gy [expr {$x+0.13}] $yc
    }
    rect m1 [expr {$xc-0.3}] [expr {$yrow-0.8}] [expr {$xc+0.3}] $gy
    return $u
}

# input-pair unit: the drain strip drops from a stub out past the unit's edge, the gate from
# its bar inside the unit; drain and gate change sides between the halves, so that each
# crossing drop runs beside a drop of its own phase
proc pairunit {name xc yrow nets} {
    set r [mosunit $name n 4.5 0.15 2 $xc $yrow {viadrn 40 viasrc 40}]
    mosbars $r 0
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

# NETS AND TRACKS
# P net -> N net; tracks at 0.8 um pitch, each input beside its own side's output and 1.2 um
# from the other input
mirrors {OUTP OUTN INP INN TAIL TAIL IB IB VDD VDD VSS VSS} {INP 1 OUTP 2}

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
            set r [dummy M_${tag}$i $xc $yrow0]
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
set r285 sky130_fd_pr__res_high_po_2p85
set rw 4.45
set xrl [expr {$xslot(B2) + 1.2}]
set loadtop 0
foreach H {1 -1} {
    set ::H $H
    set tag [expr {$H > 0 ? "t" : "b"}]
    foreach k {-1 0 1} {
        set xc [expr {$xrl + $k * $rw}]
        if {$k == 0} {
            set r [res R_$tag $r285 4.49 $xc $yrow2 [sides {VDD OUTP} A] 0]
        } else {
            # a dummy: both heads on one column to the VSS strap
            set r [res RD_$tag$k $r285 4.49 $xc $yrow2 {VSS VSS} 0 {-0.8 -0.8}]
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
    set r [mos MTL_$tag n 8 0.5 5 $xtl $yrow3 {"" "" ""} 0]
    via1at $xtl [dict get $r fy]
    lappend tails $H $xtl $r
    set r [mos MTR_$tag n 8 0.5 4 $xtr $yrow3 {"" "" ""} 0]
    via1at $xtr [dict get $r fy]
    lappend tails $H $xtr $r
    set dy3 [dict get $r dy]
    rect m2 [expr {$xtc-0.2}] [expr {$dy3-0.175}] [expr {$xtr+1.71}] [expr {$dy3+0.175}]
    if {$H > 0} {
        set r [mos MB_$tag n 8 0.5 1 $xm $yrow3 {VSS VSS VSS} 0]
    } else {
        set r [mos MB_$tag n 8 0.5 1 $xm $yrow3 {"" "" VSS} 0]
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
route [dict create VSS [list $yvss m1] VDD [list $yvdd m2]]

# TAIL SOURCES: a wide metal3 riser from each source bar to the VSS strap
foreach {h xt r} $tails {
    set ::H $h
    riser $xt -1.6 [dict get $r sy] $yvss
}
set H 1

# TRACKS; inputs run out to the left edge, outputs to the right edge
tracks [dict create INP $xl INN $xl] [dict create OUTP $xr OUTN $xr]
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

# SUBSTRATE TAPS AND STRAPS, both halves: the ptap ring's inner strip, outer strip (the VSS
# strap) and a post at every group edge; VDD on metal2; left trunks join the halves' straps
ptaps $X0 $xend [expr {$yrow0-1.1}] $qbound [expr {$yvss-1.0}]
straps $xl $xr $yvss $yvdd $X0

# PORTS, on metal in the top cell
foreach net {INP INN} { trackpin $net $xl }
foreach net {OUTP OUTN} { trackpin $net [expr {$xr-0.4}] }
pin IB m3 [expr {$xib-0.2}] [expr {-$yvdd-1.0}] [expr {$xib+0.2}] [expr {-$yvdd-0.6}]
strappins $xl $yvdd $xl $yvss

finish la_stage
