# Geometry shared by the block scripts: rectangles, vias, taps, placed generator cells and pins.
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

# PORTS
# a labelled port on metal in the top cell, numbered in the order drawn
proc pin {name layer x1 y1 x2 y2} {
    incr ::pn
    box [I $x1] [I $y1] [I $x2] [I $y2]
    label $name c $layer
    port make $::pn
}
