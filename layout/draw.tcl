# ------------------------------------------------------------------
# draw.tcl   drawing helpers shared by the layout scripts
# ------------------------------------------------------------------

proc um {value} { return [format "%.3fum" $value] }

proc setbox {x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
               [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer y width x1 x2} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x width y1 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Metal 1 is stretched along a strip or along a bar, metal 2 along x.
proc via1 {x y {m1 vertical}} {
    if {$m1 eq "vertical"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc mcon {x y} {
    setbox [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    sky130::mcon_draw vert
}

proc via2 {x y} {
    setbox [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc via3 {x y} {
    setbox [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

# Tap ring and stripes through the kit's own contact procedures
# Widens the span of a net, kept as its lowest and highest y in the two
# global dicts named by lows and highs; the spines are drawn over it.
proc reach {lows highs net y} {
    upvar #0 $lows low $highs high
    if {![dict exists $low $net] || $y < [dict get $low $net]} {
        dict set low $net $y
    }
    if {![dict exists $high $net] || $y > [dict get $high $net]} {
        dict set high $net $y
    }
}

proc tap_ring {x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    sky130::subconn_guard_draw
}

proc tap_stripe {x y1 y2} {
    setbox [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    sky130::subconn_draw
}

proc place {cell name x y} {
    setbox $x $y $x $y
    getcell $cell child 0 0
    identify $name
}

proc pin {name layer x y {index 0}} {
    setbox $x $y $x $y
    label $name FreeSans 0.2um 0 0 0 c $layer
    if {$index > 0} {
        port $name make $index
    }
}
