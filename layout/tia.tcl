# FLOORPLAN
# Two device rows mirrored about y = 0, with the routing channel between them. Every matched
# pair is a cross-quad over the two rows (top D A B D, bottom D B A D); the mirror maps each
# P-half device onto its N-half twin. P nets run on tracks above the axis, N nets on the
# mirrored tracks below it, VB8 on the axis. Device terminals drop to their tracks on metal3.
# Units: um; y in "half" coordinates is mirrored with the half's sign H.

source layout/geom.tcl
start tia

# NETS AND TRACKS
# P net -> N net; tracks at 0.8 um pitch, P above the axis, N below, VB8 on it
mirrors {OUTP OUTN VYP VYN VXP VXN INP INN S2P S2N R4MP R4MN R8MP R8MN R7MP R7MN
    RS2MP RS2MN R7TP R7TN VB8 VB8 VDD VDD VSS VSS} {VB8 0 VYP 1 VXP 2 INP 3 OUTP 4 S2P 5
    R4MP 6 R8MP 6 R7MP 6 RS2MP 6 IB 1 ENB 2 EN 3}

# QUADS, left to right: kind, name stem P/N, device, sizes, nets of unit a, nets of unit b
# MOS nets {D G S}; resistor nets {t b}
set quads {
    {res R4  sky130_fd_pr__res_high_po_2p85 {2.85 4.89}    {VDD R4MP}   {R4MP OUTP}}
    {mos M4  n {2 0.15 4}     {OUTP VYP INP}  {OUTP VYP INP}}
    {mos M3  n {0.5 0.3 1}    {VDD VYP INP}   {VDD VYP INP}}
    {res RK  sky130_fd_pr__res_high_po_5p73 {5.73 28.2}    {VSS INP}    {VSS INP}}
    {mos M8  n {3.75 0.15 10} {VXP VB8 INP}   {VXP VB8 INP}}
    {mos M2  n {2.75 0.15 2}  {INP VXP S2P}   {INP VXP S2P}}
    {res RS  sky130_fd_pr__res_high_po_5p73 {5.73 16.66}   {RS2MP S2P}  {VSS RS2MP}}
    {mos M7  n {2.25 0.3 2}   {VYP VXP VSS}   {VYP VXP VSS}}
    {res R7  sky130_fd_pr__res_high_po_5p73 {5.73 6.57}    {R7TP R7MP}  {R7MP VYP}}
    {res R8  sky130_fd_pr__res_high_po_5p73 {5.73 14.59}   {VDD R8MP}   {R8MP VXP}}
}

set yrow0 6.6
set X0 0.0
set x [expr {$X0 + 0.6}]
set qbound [list $X0]
set rowtop $yrow0
set ms7x 0
foreach q $quads {
    lassign $q kind stem
    if {$kind eq "mos"} {
        lassign $q kind stem type sz na nb
        lassign $sz w l nf
        set sw [expr {max($nf * [pitch $l] + 0.3, 4.4) + 0.8}]
    } else {
        lassign $q kind stem dev sz na nb
        lassign $sz w l
        set sw [expr {$w + 1.6}]
    }
    set x [expr {$x + 0.8}]
    set i 0
    foreach slot {D A B D} {
        set xc [expr {$x + $sw / 2.0}]
        foreach H {1 -1} {
            set ::H $H
            set sh [expr {$slot eq "B" ? 0.4 * $H : 0.0}]
            set tag [expr {$H > 0 ? "t" : "b"}]
            set nm ${stem}_${tag}$i
            if {$slot eq "D"} {
                if {$kind eq "mos"} {
                    set r [mos $nm $type $w $l [expr {min($nf, 2)}] $xc $yrow0 {VSS VSS VSS} 0]
                } else {
                    set r [res $nm $dev $l $xc $yrow0 {VSS VSS} 0]
                }
            } else {
                set nets [sides [expr {$slot eq "A" ? $na : $nb}] $slot]
                if {$kind eq "mos"} {
                    set r [mos $nm $type $w $l $nf $xc $yrow0 $nets $sh]
                } else {
                    set r [res $nm $dev $l $xc $yrow0 $nets $sh]
                }
            }
            set rowtop [expr {max($rowtop, [dict get $r top])}]
        }
        if {$stem eq "R7" && $slot eq "A"} { set ms7x [expr {$xc - 0.8}] }
        set x [expr {$x + $sw}]
        incr i
    }
    set x [expr {$x + 0.8}]
    lappend qbound $x
    set x [expr {$x + 0.6}]
}
set H 1

# BIAS, top row beside the R8 quad: the VB8 divider, IB mirror and EN inverter
set x [expr {$x + 0.8}]
set r141 sky130_fd_pr__res_high_po_1p41
set rbx [expr {$x + 0.705}]
set rb [res RB $r141 20.92 $rbx $yrow0 {RBT VB8} 0 {0 0}]
set rowtop [expr {max($rowtop, [dict get $rb top])}]
set rg {}
set xr $rbx
foreach n {RGA RGB RGC RGD} {
    set xr [expr {$xr + 2.81}]
    set r [res $n $r141 18.33 $xr $yrow0 {{} {}} 0]
    lappend rg $xr $r
}
# heads joined on metal1: RB-RGA (VB8), RGA-RGB (RG1), RGB-RGC (RG2), RGC-RGD (RG3)
lassign $rg xa ra xb rbb xcc rc xd rd
proc headjoin {x1 x2 y} { rect m1 [expr {$x1+0.6}] [expr {$y-0.9}] [expr {$x2-0.6}] [expr {$y+0.9}] }
headjoin $rbx $xa [dict get $rb yb]
headjoin $xa $xb [dict get $ra yt]
headjoin $xb $xcc [dict get $rbb yb]
headjoin $xcc $xd [dict get $rc yt]
# RGD foot to the substrate strip below it
rect m1 [expr {$xd-0.6}] 5.5 [expr {$xd+0.6}] [dict get $rd yb]
set x [expr {$xd + 0.705 + 1.0}]
foreach {n sz nets} {
    MB1  {2 0.5 2}   {VB8 IB VSS}
    MB0  {4 0.5 4}   {IB IB VSS}
    MB9  {1 0.15 1}  {VB8 ENB VSS}
    MEN2 {0.5 0.15 1} {ENB EN VSS}
} {
    lassign $sz w l nf
    set sw [expr {max($nf * [pitch $l] + 0.3, 4.4) + 0.8}]
    set r [mos $n n $w $l $nf [expr {$x + $sw / 2.0}] $yrow0 $nets 0]
    set x [expr {$x + $sw}]
}
set x [expr {$x + 0.8}]
lappend qbound $x
set xbias_end [expr {$x + 0.6}]
# risers from the channel tracks ENB and EN to the lines above the pfets, and ENB down to MS6
set xr_enb [expr {$xbias_end + 1.0}]
set xr_en [expr {$xr_enb + 0.8}]
set xr_dn [expr {$xr_en + 0.8}]

# ROW EDGES AND SUPPLY STRAPS (half coordinates)
set yr1 [expr {$rowtop + 0.2}]
set yvss [expr {$yr1 + 1.8}]
set yvdd [expr {$yr1 + 4.8}]
set ypf [expr {$yr1 + 6.4}]

# PFETS above the VDD strap: EN switches MS7 (MS6 mirrored), MBS, MEN1
set ms7c [expr {$ms7x - 1.6}]
foreach H {1 -1} {
    set ::H $H
    set nm [expr {$H > 0 ? "MS7" : "MS6"}]
    set r [mos $nm p 5 0.15 6 $ms7c $ypf {{} ENBLINE VDD} 0]
    set ms7dy [dict get $r dy]
    set pftop [dict get $r top]
}
set H 1
set rbtx [expr {$rbx}]
set r [mos MBS p 1 0.15 2 [expr {$rbtx - 1.6}] $ypf {{} ENBLINE VDD} 0]
set mbsdy [dict get $r dy]
set men1c [expr {$xr_enb - 4.0}]
set r [mos MEN1 p 1 0.15 1 $men1c $ypf {ENBLINE ENLINE VDD} 0]
set yenb [expr {$pftop + 1.0}]
set yen [expr {$yenb + 0.8}]

# MIM CAPACITOR CB8 beside the bias, centred on the axis
set capc [expr {$xr_dn + 3.5 + 10.93}]
set cap_l [expr {$capc - 10.93}]
place CB8 sky130_fd_pr__cap_mim_m3_1 $capc 0 {w 20 l 20}
set xend [expr {$capc + 10.93 + 1.0}]

# ROUTE EVERY TERMINAL
route [dict create VSS [list $yvss m1] VDD [list $yvdd m2] R7TP [list $ms7dy m2] \
    R7TN [list $ms7dy m2] RBT [list $mbsdy m2] ENBLINE [list $yenb m2] ENLINE [list $yen m2]]
drop $xr_enb [tracky ENB] m2 $yenb m2
drop $xr_en [tracky EN] m2 $yen m2
drop $xr_dn [tracky ENB] m2 [expr {-$yenb}] m2
lappend trk(ENB) $xr_enb $xr_dn
lappend trk(EN) $xr_en

# TRACKS; the ports run out to the left edge, VB8 to the capacitor
set xport [expr {$X0 - 3.5}]
tracks [dict create INP $xport INN $xport OUTP $xport OUTN $xport] \
    [dict create VB8 [expr {$cap_l - 2.3}]]
# VB8 up to the top plate
set xv [expr {$cap_l - 2.5}]
rect m3 [expr {$xv-0.3}] -0.3 [expr {$xv+0.3}] 0.3
via2at $xv 0
via3at $xv 0
rect m4 [expr {$xv-0.3}] -0.4 [expr {$cap_l + 2.0}] 0.4
# bottom plate to the top VDD strap
rect m3 [expr {$capc-0.2}] 9.0 [expr {$capc+0.2}] $yvdd
via2at $capc $yvdd
# enable lines
rect m2 [expr {$ms7c-0.2}] [expr {$yenb-0.2}] [expr {$xr_enb+0.2}] [expr {$yenb+0.2}]
rect m2 [expr {$men1c-0.2}] [expr {$yen-0.2}] [expr {$xr_en+0.2}] [expr {$yen+0.2}]
rect m2 [expr {$ms7c-0.2}] [expr {-$yenb-0.2}] [expr {$xr_dn+0.2}] [expr {-$yenb+0.2}]

# SUBSTRATE TAPS, STRAPS AND WELLS, both halves
set xl_vss [expr {$X0 - 1.3}]
set xl_vdd [expr {$X0 - 2.3}]
# ptap rings: inner strip, outer strip, a post at every quad edge
ptaps $X0 $xbias_end 5.5 $qbound [expr {$yvss-1.0}]
foreach H {1 -1} {
    set ::H $H
    # ptap outer strip (the VSS strap)
    tap p $xl_vss [expr {$yvss-1.0}] $xend [expr {$yvss+1.0}]
    # VDD strap on metal2 over an ntap strip in the pfet well
    rect nwell [expr {$xl_vdd-0.4}] [expr {$yvdd-1.4}] [expr {$xend+0.4}] [expr {$yvdd+1.4}]
    tap n $xl_vdd [expr {$yvdd-0.8}] $xend [expr {$yvdd+0.8}]
    rect m2 $xl_vdd [expr {$yvdd-1.0}] $xend [expr {$yvdd+1.0}]
    rect via1 [expr {$xl_vdd+0.2}] [expr {$yvdd-0.5}] [expr {$xend-0.2}] [expr {$yvdd+0.5}]
}
set H 1
# pfet wells
rect nwell [expr {$ms7c-3.0}] [expr {$yvdd}] [expr {$ms7c+3.0}] [expr {$pftop+0.4}]
rect nwell [expr {$rbtx-1.6-1.6}] [expr {$yvdd}] [expr {$men1c+1.6}] [expr {$pftop+0.4}]
set H -1
rect nwell [expr {$ms7c-3.0}] [expr {$yvdd}] [expr {$ms7c+3.0}] [expr {$pftop+0.4}]
set H 1
# left trunks join the halves' straps
trunk [expr {$X0-1.0}] $yvss m1
trunk [expr {$X0-2.0}] $yvdd m2

# PORTS, on metal in the top cell
foreach net {INP INN OUTP OUTN} { trackpin $net $xport }
set xib [lindex [lsort -real $trk(IB)] 0]
pin IB m2 [expr {$xib-0.2}] 0.6 [expr {$xib+0.2}] 1.0
set xen [lindex [lsort -real $trk(EN)] 0]
pin EN m2 [expr {$xen-0.2}] 2.2 [expr {$xen+0.2}] 2.6
strappins $xl_vdd $yvdd $xl_vss $yvss

finish tia
