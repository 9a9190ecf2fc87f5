# FLOORPLAN
# Two device rows in each half, mirrored about y = 0, with the routing channel between the
# halves. First row, left to right: the IB diode (its dummy in the top half), the left tail
# units, the input pair as a cross-quad (top D A B D, bottom D B A D). Second row, over the
# pair: the right tail units over the left dummies, and each side's load between two dummies
# over the right dummies, OUTP's in the top half and OUTN's mirrored below, so that the outputs
# stay short. P nets run on tracks above the axis, N nets on the mirrored tracks below it, TAIL
# on the axis; IB runs on the far side of the first row, out of the channel. Terminals drop to
# their tracks on metal3 through free places in the first row; the pair's dummies drop to the
# inner tap strip, the tail sources rise to the VSS strap, the loads to the VDD strap.
# Units: um; y in "half" coordinates is mirrored with the half's sign H.

source layout/geom.tcl
start cmlbuf

# input-pair unit: the drain strip drops from a short stub beside it, the gate bar reaches out
# to the gate's drop; drain and gate change sides between the halves so their drops pass
proc pairunit {name w xc yrow nets} {
    set r [mosunit $name n $w 0.15 2 $xc $yrow {viadrn 40 viasrc 40}]
    mosbars $r 0
    set dy [dict get $r dy]
    set gy [dict get $r gy]
    set sy [dict get $r sy]
    set s [expr {$::H > 0 ? 1 : -1}]
    rect m1 [expr {$xc-1.45}] [expr {$gy-0.15}] [expr {$xc+1.45}] [expr {$gy+0.15}]
    rect m2 [expr {min($xc-0.13, $xc+0.6*$s)}] [expr {$dy-0.2}] [expr {max($xc+0.13, $xc+0.6*$s)}] [expr {$dy+0.2}]
    lassign $nets nd ng ns
    term [expr {$xc + 0.4 * $s}] $dy m2 $nd
    term [expr {$xc - 1.2 * $s}] $gy m1 $ng
    term [expr {$xc - 2.0}] $sy m2 $ns
    return $r
}

# NETS AND TRACKS
# P net -> N net; tracks at 0.8 um pitch, each input beside its own side's output
mirrors {OUTP OUTN INP INN TAIL TAIL IB IB VDD VDD VSS VSS VSSI VSSI} {TAIL 0 INP 2 OUTP 3}

set yrow0 4.8
set X0 0.0
set yvss 40.96
set yvdd 43.96
set rowtop $yrow0
set qbound [list $X0]
set x [expr {$X0 + 0.6}]
set sw 5.2
set tw 9.8

# IB DIODE AND LEFT TAIL UNITS (bottom row; the top row holds the diode's dummy)
# IB reaches the gates by their far-side pads, on a metal2 line in each half
set x [expr {$x + 0.8}]
set tails {}
foreach H {1 -1} {
    set ::H $H
    set tag [expr {$H > 0 ? "t" : "b"}]
    set xm [expr {$x + $sw / 2.0}]
    if {$H > 0} {
        set r [mos MB_$tag n 8 0.5 1 $xm $yrow0 {VSS VSS VSS} 0]
    } else {
        set r [mos MB_$tag n 8 0.5 1 $xm $yrow0 {"" "" VSS} 0]
        set yib [dict get $r fy]
        drop [expr {$xm + 1.6}] [dict get $r dy] m2 $yib m2
        via1at $xm $yib
    }
    set rowtop [expr {max($rowtop, [dict get $r top])}]
    set xt [expr {$x + $sw + $tw / 2.0}]
    set r [mos MTL_$tag n 8 0.5 11 $xt $yrow0 {TAIL "" ""} 0]
    via1at $xt [dict get $r fy]
    lappend tails $H $xt $r -4.0
}
set x [expr {$x + $sw + $tw + 0.8}]
lappend qbound $x
set x [expr {$x + 0.6}]

# INPUT PAIR, cross-quad; unit a nets {D G S} = M1 on the top row. The generator covers
# 40 % of each drain strip with metal1, which keeps that much coupling off the outputs.
set x [expr {$x + 0.8}]
set i 0
foreach slot {D A B D} {
    set xc [expr {$x + $sw / 2.0}]
    foreach H {1 -1} {
        set ::H $H
        set tag [expr {$H > 0 ? "t" : "b"}]
        if {$slot eq "D"} {
            set r [mos M_${tag}$i n 3 0.15 1 $xc $yrow0 {VSSI VSSI VSSI} 0]
        } else {
            set r [pairunit M_${tag}$i 3 $xc $yrow0 [sides {OUTN INP TAIL} $slot]]
        }
        set pairtop [dict get $r top]
    }
    set xslot($slot$i) $xc
    set x [expr {$x + $sw}]
    incr i
}
set x [expr {$x + 0.8}]

# SECOND ROW, over the pair: the right tail units over the left dummies and above the IB line,
# their drains down
# through that slot's free place; each side's load between two dummies over the right dummies,
# its channel-side head down through that slot's free place. Both halves alike.
set yrow2 [expr {$pairtop + 0.9}]
set xt [expr {$xslot(D0) - 0.8}]
foreach H {1 -1} {
    set ::H $H
    set tag [expr {$H > 0 ? "t" : "b"}]
    set r [mos MTR_$tag n 8 0.5 4 $xt [expr {max($yrow2, $yib + 0.6)}] {TAIL "" ""} 0]
    # gate to the IB line from the channel-side bar
    set gy [dict get $r gy]
    via1at [expr {$xt-1.0}] $gy
    rect m2 [expr {$xt-1.2}] [expr {min($gy, $yib)-0.2}] [expr {$xt-0.8}] [expr {max($gy, $yib)+0.2}]
    lappend tails $H $xt $r -1.6
}
set xibr $xt
set r573 sky130_fd_pr__res_high_po_5p73
set rw 7.33
set xrl [expr {$xslot(D3) - 1.6}]
foreach H {1 -1} {
    set ::H $H
    set tag [expr {$H > 0 ? "t" : "b"}]
    foreach k {-1 0 1} {
        set xc [expr {$xrl + $k * $rw}]
        if {$k == 0} {
            res R_$tag $r573 3.41 $xc $yrow2 [sides {VDD OUTP} A] 0
        } else {
            # a dummy: both heads on one column to the VSS strap
            res RD_$tag$k $r573 3.41 $xc $yrow2 {VSS VSS} 0 {-0.8 -0.8}
        }
    }
}
set H 1
set x [expr {max($x, $xrl + $rw + 2.865 + 0.8)}]
lappend qbound $x
set xend [expr {$x + 0.6}]

# CELL EDGES: ports and straps on the left and right edges
set xl [expr {$X0 - 3.0}]
set xr [expr {$xend + 1.0}]
set xib [expr {$X0 + 0.3}]

# ROUTE EVERY TERMINAL
route [dict create VSS [list $yvss m1] VSSI [list [expr {$yrow0-0.8}] m1] VDD [list $yvdd m2]]

# TAIL SOURCES: a wide metal3 riser from each source bar to the VSS strap
foreach {h xt r dl} $tails {
    set ::H $h
    riser $xt $dl [dict get $r sy] $yvss
}
set H 1

# TRACKS; inputs run out to the left edge, outputs to the right edge
tracks [dict create INP $xl INN $xl] [dict create OUTP $xr OUTN $xr]
# IB lines over the far-side gate pads, and the riser that joins them to the bottom edge
foreach y [list $yib [expr {-$yib}]] {
    rect m2 [expr {$xib-0.2}] [expr {$y-0.2}] [expr {$xibr+0.2}] [expr {$y+0.2}]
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

finish cmlbuf
