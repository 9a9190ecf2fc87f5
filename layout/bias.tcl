# FLOORPLAN
# Supply straps across the whole width at the TIA's heights: VSS on metal1 at y = +-40.96,
# VDD on metal2 at y = +-43.96. Inside them, top to bottom: the leg pull-downs under the top
# VSS strap; one nwell holding the cascode row over the mirror row (on its wide VDD source
# rail) and, at the left, the small pfets; at the bottom the NMOS reference row between
# substrate taps. Mirror and cascode rows: D A B ... I I ... B A D, I the reference, so that
# each device's two units sit mirrored about the row's centre; each cascode unit stands on
# the drain of its mirror unit. The eight leg outputs leave on metal3 through the top edge,
# IREF and EN on metal2 through the left edge. Vertical metal3 lines between the small
# devices and the rows carry EN, DISABLE, IREF, CASCODEGATE and MIRRORGATE. Units: um.

source layout/geom.tcl
start bias

# MOS UNIT
# nf fingers centred at (xc, yc), gate contacts on side t or b only, so that the strips run
# free on the other side; the one-sided contact shifts the generator's centred cell box.
# Returns the strip x positions (left to right) and the channel's y0 and y1.
proc unit {name type w l nf xc yc side} {
    set tc [expr {$side eq "t"}]
    set sh [expr {$type eq "p" ? 0.095 : 0.155}]
    set yb [expr {$tc ? $yc + $sh : $yc - $sh}]
    place $name [fet $type] $xc $yb [list w $w l $l nf $nf guard 0 topc $tc botc [expr {!$tc}]]
    set p [expr {$l + 0.29}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} { lappend xs [expr {$xc + ($k - $nf / 2.0) * $p}] }
    return [dict create xs $xs y0 [expr {$yc - $w / 2.0}] y1 [expr {$yc + $w / 2.0}]]
}
proc strip {u k} { return [lindex [dict get $u xs] $k] }

# gate bar over the contact pads on side t or b of a unit; returns its centre y
proc gatebar {u side x1 x2} {
    if {$side eq "t"} {
        set ya [expr {[dict get $u y1] + 0.3}]
    } else {
        set ya [expr {[dict get $u y0] - 0.65}]
    }
    rect m1 $x1 $ya $x2 [expr {$ya + 0.35}]
    return [expr {$ya + 0.175}]
}

# a dummy unit's strips and gates joined at its contact side
proc dshort {u side} {
    set x1 [expr {[lindex [dict get $u xs] 0] - 0.115}]
    set x2 [expr {[lindex [dict get $u xs] end] + 0.115}]
    if {$side eq "t"} {
        set y [dict get $u y1]
        rect m1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.435}]
    } else {
        set y [dict get $u y0]
        rect m1 $x1 [expr {$y - 0.435}] $x2 [expr {$y + 0.3}]
    }
}

# via1 on a strip (the strip is narrower than a square via's metal1 enclosure)
proc sv {x y} { rect via1 [expr {$x-0.13}] [expr {$y-0.175}] [expr {$x+0.13}] [expr {$y+0.175}] }

# metal2 stub from a strip or bar at (x1, y) to the metal3 line of net
proc stub {x1 y net} {
    set xl $::xl($net)
    sv $x1 $y
    rect m2 [expr {min($x1,$xl)-0.2}] [expr {$y-0.15}] [expr {max($x1,$xl)+0.2}] [expr {$y+0.15}]
    via2at $xl $y
    lappend ::joint($net) $y
}

# tap strip with no metal1, for a strip that metal1 jumpers cross; it reaches metal at its ends
proc ltap {kind x1 y1 x2 y2} {
    rect ${kind}tap $x1 $y1 $x2 $y2
    rect ${kind}tapc [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    rect li $x1 $y1 $x2 $y2
}

# EDGES AND LINES
set yvss 40.96
set yvdd 43.96
set ytop [expr {$yvdd + 1.4}]
array set xl {EN 10.4 DISABLE 11.2 IREF 12.0 CASCODEGATE 12.8 MIRRORGATE 13.6}
set XA 16.0
set P 5.2
set XR [expr {$XA + 20 * $P}]
set xnp [expr {$XR + 0.6}]
set xvdd_r [expr {$xnp + 0.3}]
set xpp [expr {$xnp + 1.6}]
set xvss_r [expr {$xpp + 0.3}]
set W [expr {$xpp + 1.0}]
set xvss_l 1.0
set xvdd_l 2.9

# ROWS (channel edges)
set ypd0 38.35
set ycas1 35.9
set ymir1 18.5
set yntop -20.2

# NWELL AND WELL TAPS: strips under, between and over the rows, posts at both ends
# (Magic's LU.3: every pfet within 15 um of an ntap)
rect nwell 2.3 0.6 [expr {$xnp + 0.9}] 37.7
tap n 2.6 1.0 [expr {$xnp + 0.6}] 1.6
ltap n 2.6 18.9 [expr {$xnp + 0.6}] 19.5
tap n 2.6 36.9 [expr {$xnp + 0.6}] 37.5
tap n 2.6 1.0 3.2 37.5
tap n $xnp 1.0 [expr {$xnp + 0.6}] 37.5

# SUBSTRATE TAPS: posts at both ends, a strip over the NMOS row
tap p 0.7 [expr {-$yvss}] 1.3 $yvss
tap p $xpp [expr {-$yvss}] [expr {$xpp + 0.6}] $yvss
tap p 0.7 -19.3 [expr {$xpp + 0.6}] -18.7

# MIRROR AND CASCODE ROWS
# mirror units W 16 L 2 nf 2 (source, drain, source); cascode units W 16 L 0.5
set legs {TIA LA1 LA2 LA3 LA4 BUF OCL LOS REF}
set order [concat DUM $legs [lreverse $legs] DUM]
set ym [expr {$ymir1 - 8.0}]
set yc [expr {$ycas1 - 8.0}]
for {set k 0} {$k < 9} {incr k} {
    set leg [lindex $legs $k]
    set mid($leg) [expr {16.8 - 0.8 * $k}]
    set ibt($leg) [expr {28.2 + 0.8 * ((8 - $k) % 9)}]
}
set yrail0 2.6
set yrail1 9.8
set i 0
foreach leg $order {
    set xm [expr {$XA + $P / 2.0 + $P * $i}]
    set sgn [expr {$i <= 9 ? -1 : 1}]
    set um [unit PM$i p 16 2 2 $xm $ym b]
    set uc [unit PC$i p 16 0.5 1 [expr {$xm + 0.395 * $sgn}] $yc t]
    # the cascode's source strip stands on the mirror's drain; its drain faces outwards
    set xcd [strip $uc [expr {$sgn < 0 ? 0 : 1}]]
    rect m1 [expr {$xm-0.13}] [expr {$ymir1-0.2}] [expr {$xm+0.13}] [expr {[dict get $uc y0]+0.2}]
    # mirror sources on the VDD rail
    set vx [list [strip $um 0] [strip $um 2]]
    if {$leg eq "DUM"} {
        lappend vx $xm
        dshort $um b
        dshort $uc t
    } else {
        sv $xm $mid($leg)
        sv $xcd $ibt($leg)
        lappend xmid($leg) $xm
        lappend xib($leg) $xcd
    }
    foreach x $vx {
        for {set y [expr {$yrail0 + 0.6}]} {$y < $yrail1} {set y [expr {$y + 0.8}]} { sv $x $y }
    }
    set u($i) [list $um $uc]
    incr i
}
# VDD source rail over the mirror row, fed from the well posts and trunks at both ends
rect m2 $XA $yrail0 [expr {$xnp + 0.6}] $yrail1
rect m2 2.6 $yrail0 $XA 6.2
rect via1 2.77 [expr {$yrail0+0.2}] 3.03 6.0
rect via2 [expr {$xvdd_l-0.2}] [expr {$yrail0+0.2}] [expr {$xvdd_l+0.2}] 6.0
rect via1 [expr {$xnp+0.17}] [expr {$yrail0+0.2}] [expr {$xnp+0.43}] [expr {$yrail1-0.2}]
rect via2 [expr {$xvdd_r-0.2}] [expr {$yrail0+0.2}] [expr {$xvdd_r+0.2}] [expr {$yrail1-0.2}]

# gate bars over the active units, hopped on metal2 over the dummies to their lines
lassign $u(1) um1 uc1
lassign $u(18) um18 uc18
set ygm [gatebar $um1 b [expr {[strip $um1 0]+0.1}] [expr {[strip $um18 2]-0.1}]]
stub [strip $um1 1] $ygm MIRRORGATE
set xc1 [strip $uc1 0]
set ygc [gatebar $uc1 t [expr {[strip $uc1 0]+0.15}] [expr {[strip $uc18 1]-0.15}]]
stub [expr {($xc1 + [strip $uc1 1]) / 2.0}] $ygc CASCODEGATE

# MID tracks on metal2
foreach leg $legs {
    set xs [lsort -real $xmid($leg)]
    rect m2 [expr {[lindex $xs 0]-0.2}] [expr {$mid($leg)-0.2}] [expr {[lindex $xs end]+0.2}] [expr {$mid($leg)+0.2}]
}

# LEG PULL-DOWNS AND OUTPUTS
# leg k leaves at x = XA + 10 + 12k; its pull-down's drain under the riser, source up to VSS
set ypd [expr {$ypd0 + 0.5}]
set k 0
foreach leg [lrange $legs 0 7] {
    set xr [expr {$XA + 10.0 + 12.0 * $k}]
    set ud [unit ND$k n 1 0.15 1 [expr {$xr - 0.22}] $ypd b]
    set xs [strip $ud 0]
    rect m1 [expr {$xs-0.115}] [dict get $ud y1] [expr {$xs+0.115}] [expr {$yvss-0.8}]
    set xs [lsort -real [concat $xib($leg) $xr]]
    rect m2 [expr {[lindex $xs 0]-0.2}] [expr {$ibt($leg)-0.2}] [expr {[lindex $xs end]+0.2}] [expr {$ibt($leg)+0.2}]
    rect m3 [expr {$xr-0.2}] [expr {$ibt($leg)-0.2}] [expr {$xr+0.2}] $ytop
    via2at $xr $ibt($leg)
    via2at $xr $ypd
    sv $xr $ypd
    set xpin($leg) $xr
    incr k
}
set ygd [gatebar $ud b [expr {$xl(DISABLE) - 0.2}] [expr {$xr - 0.22 + 0.145}]]
via1at $xl(DISABLE) $ygd
via2at $xl(DISABLE) $ygd
lappend joint(DISABLE) $ygd
# reference cascode drains (MIRRORGATE) out to their line
set xs [lsort -real $xib(REF)]
rect m2 [expr {$xl(MIRRORGATE)-0.2}] [expr {$ibt(REF)-0.2}] [expr {[lindex $xs end]+0.2}] [expr {$ibt(REF)+0.2}]
via2at $xl(MIRRORGATE) $ibt(REF)
lappend joint(MIRRORGATE) $ibt(REF)

# NMOS REFERENCE ROW
# D A B A B C B A B A D: A the IREF diode (XMIN), B its mirror into MIRRORGATE (XMN1, W 16.25),
# C the quarter-current device into CASCODEGATE (XMN2); channel tops aligned
set ynt(IREF) [expr {$yntop - 1.8}]
set ynt(MIRRORGATE) [expr {$yntop - 2.6}]
set ynt(CASCODEGATE) [expr {$yntop - 3.4}]
set norder {DUM IREF MIRRORGATE IREF MIRRORGATE CASCODEGATE MIRRORGATE IREF MIRRORGATE IREF DUM}
set xn0 [expr {$XA + 10 * $P - 28.0}]
set j 0
foreach net $norder {
    set xn [expr {$xn0 + 5.6 * $j}]
    set w [expr {$net eq "MIRRORGATE" ? 16.25 : 16}]
    set un [unit NR$j n $w 4 1 $xn [expr {$yntop - $w / 2.0}] t]
    set n($j) $un
    set left [expr {$j <= 5}]
    set xs [strip $un [expr {$left ? 0 : 1}]]
    set xd [strip $un [expr {$left ? 1 : 0}]]
    set y0 [dict get $un y0]
    # sources down to the VSS strap
    rect m1 [expr {$xs-0.115}] [expr {-$yvss+0.8}] [expr {$xs+0.115}] [expr {$y0+0.2}]
    if {$net eq "DUM"} {
        rect m1 [expr {$xd-0.115}] [expr {-$yvss+0.8}] [expr {$xd+0.115}] [expr {$y0+0.2}]
        dshort $un t
    } else {
        sv $xd $ynt($net)
        lappend xnd($net) $xd
    }
    incr j
}
foreach net {IREF MIRRORGATE CASCODEGATE} {
    set xs [lsort -real $xnd($net)]
    rect m2 [expr {$xl($net)-0.2}] [expr {$ynt($net)-0.2}] [expr {[lindex $xs end]+0.2}] [expr {$ynt($net)+0.2}]
    via2at $xl($net) $ynt($net)
    lappend joint($net) $ynt($net)
}
set ygi [gatebar $n(1) t [expr {[strip $n(1) 0]+0.1}] [expr {[strip $n(9) 1]-0.1}]]
stub [expr {$xn0 + 5.6}] $ygi IREF

# SMALL DEVICES at the left: sources to the tap posts, gates and drains to the lines
set xsd 6.4
# XMPB, the CASCODEGATE diode
set ub [unit MPB p 4 4 1 $xsd 31 t]
stub $xsd [gatebar $ub t [expr {$xsd-1.98}] [expr {$xsd+1.98}]] CASCODEGATE
stub [strip $ub 1] 31 CASCODEGATE
rect m1 3.0 30.85 [strip $ub 0] 31.15
# EN-gated pfets and the two nfets: name, type, width, y, drain net, gate net, source post
foreach {nm t w y dn gn xp} {MUP2 p 2 25 CASCODEGATE EN 3.0  MUP1 p 2 13 MIRRORGATE EN 3.0
        MENP p 1 7 DISABLE EN 3.0  MENN n 0.42 -26 DISABLE EN 1.0  MSH n 2 -32 IREF DISABLE 1.0} {
    set up [unit $nm $t $w 0.15 1 $xsd $y t]
    stub $xsd [gatebar $up t [expr {$xsd-0.145}] [expr {$xsd+0.145}]] $gn
    stub [strip $up 1] $y $dn
    rect m1 $xp [expr {$y-0.15}] [strip $up 0] [expr {$y+0.15}]
}

# PORTS IREF AND EN on metal2 from the left edge to their lines
foreach {net y} {EN -10.0 IREF -21.0} {
    rect m2 0 [expr {$y-0.2}] [expr {$xl($net)+0.2}] [expr {$y+0.2}]
    via2at $xl($net) $y
    lappend joint($net) $y
    set ypin($net) $y
}

# LINES, each from its lowest to its highest joint
foreach net [array names xl] {
    set ys [lsort -real $joint($net)]
    rect m3 [expr {$xl($net)-0.2}] [expr {[lindex $ys 0]-0.2}] [expr {$xl($net)+0.2}] [expr {[lindex $ys end]+0.2}]
}

# SUPPLY STRAPS, both halves, and trunks at both ends
foreach s {1 -1} {
    set yv [expr {$s * $yvss}]
    set yd [expr {$s * $yvdd}]
    tap p 0 [expr {$yv-1.0}] $W [expr {$yv+1.0}]
    rect nwell 0 [expr {$yd-1.4}] $W [expr {$yd+1.4}]
    tap n 0.3 [expr {$yd-0.8}] [expr {$W-0.3}] [expr {$yd+0.8}]
    rect m2 0 [expr {$yd-1.0}] $W [expr {$yd+1.0}]
    rect via1 0.5 [expr {$yd-0.5}] [expr {$W-0.5}] [expr {$yd+0.5}]
}
foreach x [list $xvss_l $xvss_r] { trunk $x $yvss m1 }
foreach x [list $xvdd_l $xvdd_r] { trunk $x $yvdd m2 }
# left well post to its trunk
foreach y {10 28} { via1at $xvdd_l $y; via2at $xvdd_l $y }

# PORTS, on metal in the top cell
pin IREF m2 0 [expr {$ypin(IREF)-0.2}] 0.4 [expr {$ypin(IREF)+0.2}]
pin EN m2 0 [expr {$ypin(EN)-0.2}] 0.4 [expr {$ypin(EN)+0.2}]
foreach leg [lrange $legs 0 7] {
    set x $xpin($leg)
    pin IB_$leg m3 [expr {$x-0.2}] [expr {$ytop-0.4}] [expr {$x+0.2}] $ytop
}
strappins 0 $yvdd 0 $yvss

finish bias
