# ------------------------------------------------------------------
# lpf_scn1.tcl   input integrator capacitor arrays and switches
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------
# Units are um. The C1/D1 array sits above the K21 array with its
# column 0 at x = 0, both ringed by dummies and a p+ tap ring. The
# net spines run down the left side of the arrays, the switch column
# is left of the spines, CIN is above the switch column and the OTA
# place is below the K21 array.

set out build/layout

set mos_pitch_x   9.6
set mos_pitch_y   9.1
set mim_pitch_x   10.06
set mim_pitch_y   8.6
set tg_pitch      7.5

# Magic extracts the top-plate metal 4 over the capm as wiring to the
# bottom plate, on top of the model's own plate capacitance. The least
# contact coverage that still holds one via4 keeps it small.
set mim_cover     18

set c1d1_y0       37.18
set k21_y0        0.0
set tg_y0         -46.5
set nmos_x        -29.1
set pmos_x        -23.1
set cin_x0        -83.86
set cin_y0        45.32

# C1/D1 common-centroid map, top row first. Every row holds one D1 unit
# in each half, stepped two columns a row, and two pairs are added in
# the outer rows. The map is point-symmetric about the array centre.
set c1d1_map {
    DCCCCCCCCDCCCDCCCC
    CCCCCCCDCCCDCCCCDC
    CCCCCDCCCCCCCCDCCC
    CCCDCCCCCCCCDCCCCC
    CDCCCCCCCCDCCCCCCC
    CCCCCCCCDCCCCCCCCD
    CCCCCCDCCCCCCCCDCC
    CCCCDCCCCCCCCDCCCC
    CCDCCCCCCCCDCCCCCC
    DCCCCCCCCDCCCCCCCC
    CCCCCCCDCCCCCCCCDC
    CCCCCDCCCCCCCCDCCC
    CCCDCCCCCCCCDCCCCC
    CDCCCCDCCCDCCCCCCC
    CCCCDCCCDCCCCCCCCD
}
set k21_cols 19
set k21_rows 2

# Spine order from the tap ring outwards. GK21 and SK21 exist only from
# the K21 array down, so the C1/D1 tracks cross their places unhindered.
set spines {GK21 SK21 J1 VVG SD1 V1 GD1 BCIN TCIN}

# Switch rows, bottom first: instance, A net, B net, clock, clock bar
set switches {
    xscinc  TCIN VCM P2  P2B
    xscina  TCIN VIN P1  P1B
    xscinb  BCIN VVG P1E P1EB
    xsk21a  GK21 VL2 P1  P1B
    xsk21c  GK21 V2  P2  P2B
    xsk21b  SK21 VVG P1E P1EB
    xsk21d  SK21 J1  P2E P2EB
    xsd1a   GD1  VL1 P1  P1B
    xsd1b   SD1  VVG P1E P1EB
    xsd1c   GD1  V1  P2  P2B
    xsd1d   SD1  J1  P2E P2EB
    xscind  BCIN J1  P2E P2EB
}
set buses {P1 P1B P1E P1EB P2 P2B P2E P2EB}

set ports {J1 V1 VIN V2 VCM VVG VL1 VL2 P1 P1B P1E P1EB P2 P2B P2E P2EB VDD VSS}

source layout/draw.tcl

# ------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------
set unit  [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 8 l 8 nf 1 guard 0]
set mim   [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w 7 l 7 nx 1 ny 1 ccov $mim_cover]
set tgn   [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 4 l 0.15 nf 1 guard 0]
set tgp   [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 5 l 0.35 nf 2 guard 0]

load lpf_scn1
box values 0 0 0 0

set spine_x {}
for {set k 0} {$k < [llength $spines]} {incr k} {
    dict set spine_x [lindex $spines $k] [expr {-$mos_pitch_x / 2.0 - 1.5 - 1.6 * $k}]
}
set spine_low  {}
set spine_high {}
set port_at    {}

proc spine_reach {net y} { reach spine_low spine_high $net $y }

# Horizontal metal 2 from a spine to x_end, with the via on the spine
proc track {net y width x_end} {
    global spine_x
    set x [dict get $spine_x $net]
    hwire m2 $y $width [expr {min($x - 0.2, $x_end)}] [expr {max($x + 0.2, $x_end)}]
    via1 $x $y
    spine_reach $net $y
}

# ------------------------------------------------------------------
# MOS unit array
# ------------------------------------------------------------------
# Unit features relative to its centre: source and drain strips at
# x = +-4.145 (y +-4.0), gate bars at y = +-4.275. Every row has three
# channel tracks and shares a gate track with each neighbour row.
set strip_x   4.145
set bar_y     4.275
set channel   {VSS -2.4 J1 0.0 SD1 2.4 SK21 0.0}

proc mos_array {prefix x0 y0 columns rows kinds gates} {
    global unit mos_pitch_x mos_pitch_y strip_x bar_y channel

    set right_x [expr {$x0 + ($columns - 1) * $mos_pitch_x}]
    set ring_x1 [expr {$x0 - $mos_pitch_x / 2.0}]
    set ring_x2 [expr {$right_x + $mos_pitch_x / 2.0}]
    set ring_y1 [expr {$y0 - 4.94}]
    set ring_y2 [expr {$y0 + ($rows - 1) * $mos_pitch_y + 4.94}]

    tap_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2
    for {set c 0} {$c < $columns - 1} {incr c} {
        tap_stripe [expr {$x0 + ($c + 0.5) * $mos_pitch_x}] $ring_y1 $ring_y2
    }

    set last_active [expr {$right_x - $mos_pitch_x}]
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$y0 + $r * $mos_pitch_y}]

        # channel tracks
        set vss_y [expr {$y + [dict get $channel VSS]}]
        hwire m2 $vss_y 0.6 [expr {$ring_x1 - 0.2}] [expr {$ring_x2 + 0.2}]
        foreach x [list $ring_x1 $ring_x2] {
            mcon $x $vss_y
            via1 $x $vss_y
        }
        if {$r > 0 && $r < $rows - 1} {
            foreach net [lsort -unique [dict values [lindex $kinds [expr {$r - 1}] 1]]] {
                track $net [expr {$y + [dict get $channel $net]}] 0.6 \
                    [expr {$last_active + $strip_x + 0.3}]
            }
        }

        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {$x0 + $c * $mos_pitch_x}]
            place $unit ${prefix}_${r}_$c $x $y
            set dummy [expr {$r == 0 || $r == $rows - 1 || $c == 0 || $c == $columns - 1}]
            if {$dummy} {
                foreach side {-1 1} {
                    via1 [expr {$x + $side * $strip_x}] $vss_y
                }
                rect m1 [expr {$x + 3.9}] [expr {$y + 3.9}] \
                        [expr {$x + 4.26}] [expr {$y + 4.39}]
                continue
            }
            set row [lindex $kinds [expr {$r - 1}]]
            set kind [string index [lindex $row 0] [expr {$c - 1}]]
            set net [dict get [lindex $row 1] $kind]
            set channel_y [expr {$y + [dict get $channel $net]}]
            foreach side {-1 1} {
                via1 [expr {$x + $side * $strip_x}] $channel_y
            }
            set bar [dict get [lindex $row 2] $kind]
            via1 $x [expr {$y + $bar * $bar_y}] horizontal
        }
    }

    # gate tracks between rows
    foreach {boundary net} $gates {
        set y [expr {$y0 + $boundary * $mos_pitch_y}]
        track $net [expr {$y + $mos_pitch_y / 2.0}] 0.9 [expr {$last_active + 0.3}]
    }
}

# C1/D1: boundary b (between rows b and b+1) carries V1 when b is even
set c1d1_rows [llength $c1d1_map]
set c1d1_cols [string length [lindex $c1d1_map 0]]
set kinds {}
for {set r 1} {$r <= $c1d1_rows} {incr r} {
    set line [lindex $c1d1_map [expr {$c1d1_rows - $r}]]
    if {($r - 1) % 2 == 0} {
        set bars {C -1 D 1}
    } else {
        set bars {C 1 D -1}
    }
    lappend kinds [list $line {C J1 D SD1} $bars]
}
set gates {}
for {set b 0} {$b <= $c1d1_rows} {incr b} {
    lappend gates $b [expr {$b % 2 == 0 ? "V1" : "GD1"}]
}
mos_array c1d1 0.0 $c1d1_y0 [expr {$c1d1_cols + 2}] [expr {$c1d1_rows + 2}] $kinds $gates

# K21: one gate track between its two rows serves both
set kinds {}
set line [string repeat K $k21_cols]
lappend kinds [list $line {K SK21} {K 1}]
lappend kinds [list $line {K SK21} {K -1}]
mos_array k21 0.0 $k21_y0 [expr {$k21_cols + 2}] [expr {$k21_rows + 2}] $kinds {1 GK21}

# ------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------
# Every transmission gate is one row: NMOS in a p+ tap ring, PMOS in an
# n-well ringed by n+ taps. Rows are bottom first, nets leave on metal 2
# (A and B at y -0.9 and +0.9, clock at -2.275, clock bar at +2.82) and
# the clock buses run down the left side on metal 1.
set bus_x {}
set bus_right [expr {$nmos_x - 2.9}]
set bus_count [llength $buses]
for {set j 0} {$j < $bus_count} {incr j} {
    dict set bus_x [lindex $buses $j] [expr {$bus_right - ($bus_count - 1 - $j) * 1.2}]
}
set port_x [expr {[dict get $bus_x [lindex $buses 0]] - 1.6}]

set rows [expr {[llength $switches] / 5}]
set tg_top [expr {$tg_y0 + ($rows - 1) * $tg_pitch}]
set i 0
foreach {name a b clock clock_bar} $switches {
    set y [expr {$tg_y0 + $i * $tg_pitch}]
    place $tgn ${name}_n $nmos_x $y
    place $tgp ${name}_p $pmos_x $y

    # Join the PMOS finger gates and widen the NMOS gate bars, which are
    # under the minimum metal 1 area as the generator draws them.
    foreach side {-1 1} {
        rect m1 [expr {$pmos_x - 0.475}] [expr {$y + $side * 2.705}] \
                [expr {$pmos_x + 0.475}] [expr {$y + $side * 2.935}]
        rect m1 [expr {$nmos_x - 0.2}] [expr {$y + $side * 2.16}] \
                [expr {$nmos_x + 0.2}] [expr {$y + $side * 2.39}]
    }

    # A side, always a spine on the right
    set ya [expr {$y - 0.9}]
    foreach x [list [expr {$nmos_x - 0.22}] [expr {$pmos_x - 0.64}] [expr {$pmos_x + 0.64}]] {
        via1 $x $ya
    }
    track $a $ya 0.4 [expr {$nmos_x - 0.42}]

    # B side, a spine on the right or a port on the left
    set yb [expr {$y + 0.9}]
    via1 [expr {$nmos_x + 0.22}] $yb
    via1 $pmos_x $yb
    if {[dict exists $spine_x $b]} {
        track $b $yb 0.4 [expr {$nmos_x + 0.02}]
    } else {
        hwire m2 $yb 0.4 [expr {$port_x - 0.3}] [expr {$pmos_x + 0.2}]
        dict set port_at $b [list m2 $port_x $yb]
    }

    # gates
    set yc [expr {$y - 2.275}]
    via1 $nmos_x $yc horizontal
    hwire m2 $yc 0.4 [expr {[dict get $bus_x $clock] - 0.2}] [expr {$nmos_x + 0.2}]
    via1 [dict get $bus_x $clock] $yc
    set yc [expr {$y + 2.82}]
    via1 $pmos_x $yc horizontal
    hwire m2 $yc 0.4 [expr {[dict get $bus_x $clock_bar] - 0.2}] [expr {$pmos_x + 0.2}]
    via1 [dict get $bus_x $clock_bar] $yc
    incr i
}

foreach net $buses {
    set x [dict get $bus_x $net]
    vwire m1 $x 0.5 [expr {$tg_y0 - 3.0}] [expr {$tg_top + 3.3}]
    dict set port_at $net [list m1 $x [expr {$tg_y0 - 2.8}]]
}

tap_ring [expr {$nmos_x - 1.4}] [expr {$tg_y0 - 3.5}] \
         [expr {$nmos_x + 1.4}] [expr {$tg_top + 3.5}]
setbox [expr {$pmos_x - 1.8}] [expr {$tg_y0 - 3.8}] \
       [expr {$pmos_x + 1.8}] [expr {$tg_top + 3.8}]
sky130::nwell_draw

# n-well ring to VDD
set y [expr {$tg_y0 - 3.8}]
mcon $pmos_x $y
vwire m1 $pmos_x 0.4 [expr {$y - 1.5}] $y
dict set port_at VDD [list m1 $pmos_x [expr {$y - 1.3}]]

# ------------------------------------------------------------------
# VSS
# ------------------------------------------------------------------
# The switch ring joins the tap ring of the arrays through metal 3 down
# the left edge of the OTA place, which the OTA can tap as well.
set ring_left [expr {-$mos_pitch_x / 2.0}]
set ring_low  [expr {$k21_y0 - 4.94}]
set y [expr {$tg_y0 - 3.5}]
mcon $nmos_x $y
via1 $nmos_x $y
via2 $nmos_x $y
hwire m3 $y 0.6 [expr {$nmos_x - 0.3}] [expr {$ring_left + 0.3}]
vwire m3 $ring_left 0.6 [expr {$y - 0.3}] [expr {$ring_low + 0.3}]
mcon $ring_left $ring_low
via1 $ring_left $ring_low
via2 $ring_left $ring_low
dict set port_at VSS [list m3 $ring_left [expr {($y + $ring_low) / 2.0}]]

# ------------------------------------------------------------------
# CIN array
# ------------------------------------------------------------------
# 7 x 17 units: a ring of dummies with both plates on VSS, and in the
# middle one unit with both plates on BCIN, which makes 74 units of 75.
# The dummies are chained on metal 4. Bottom plates join on metal 3 and
# leave on metal 2 under the ring, top plates join and leave on metal 5.
set cin_cols 7
set cin_rows 17
proc cin_x {c} { global cin_x0 mim_pitch_x; return [expr {$cin_x0 + $c * $mim_pitch_x}] }
proc cin_y {r} { global cin_y0 mim_pitch_y; return [expr {$cin_y0 + $r * $mim_pitch_y}] }
set last_col  [expr {$cin_cols - 2}]
set last_row  [expr {$cin_rows - 2}]
set tcin_x    [cin_x [expr {$cin_cols - 1}]]
set bcin_x    [expr {[cin_x $last_col] + 3.4}]

for {set r 0} {$r < $cin_rows} {incr r} {
    for {set c 0} {$c < $cin_cols} {incr c} {
        set x [cin_x $c]
        set y [cin_y $r]
        place $mim cin_${r}_$c $x $y
        set ring [expr {$r == 0 || $r == $cin_rows - 1 || $c == 0 || $c == $cin_cols - 1}]
        set centre [expr {$c == $cin_cols / 2 && $r == $cin_rows / 2}]
        # Dummies keep a full top pad, which carries their metal 4 chain.
        if {$ring || $centre} {
            rect m4 [expr {$x - 4.035}] [expr {$y - 3.305}] [expr {$x + 2.575}] [expr {$y + 3.305}]
            rect m4 [expr {$x + 2.5}] [expr {$y - 1.5}] [expr {$x + 4.0}] [expr {$y + 1.5}]
        }
        if {$ring} {
            set horizontal [expr {($r == 0 || $r == $cin_rows - 1) && $c < $cin_cols - 1}]
            if {$horizontal} {
                rect m4 [expr {$x + 4.0}] [expr {$y - 1.5}] [expr {$x + 6.16}] [expr {$y + 1.5}]
            }
            if {($c == 0 || $c == $cin_cols - 1) && $r < $cin_rows - 1} {
                rect m4 [expr {$x - 1.5}] [expr {$y + 3.2}] [expr {$x + 1.5}] [expr {[cin_y [expr {$r + 1}]] - 3.2}]
            }
            continue
        }

        # bottom plates along the row, and down the last column
        if {$c < $last_col} {
            rect m3 [expr {$x + 4.43}] [expr {$y - 2.0}] [expr {[cin_x [expr {$c + 1}]] - 4.43}] [expr {$y + 2.0}]
        } elseif {$r < $last_row} {
            rect m3 [expr {$x + 3.5}] [expr {$y + 3.6}] [expr {$x + 4.43}] [expr {[cin_y [expr {$r + 1}]] - 3.6}]
        }
        if {$centre} {
            continue
        }
        setbox [expr {$x - 1.32}] [expr {$y - 0.59}] [expr {$x - 0.14}] [expr {$y + 0.59}]
        sky130::via4_draw
    }
}

# Top plates join on metal 5 along each row. With full top pads, metal 4
# tracks between the rows gave about 60 fF of fringe to the bottom plates.
for {set r 1} {$r <= $last_row} {incr r} {
    hwire m5 [cin_y $r] 1.6 [expr {[cin_x 1] - 1.6}] [expr {$tcin_x + 0.8}]
}

# Exits to the BCIN and TCIN spines. Metal 3 cannot pass the dummy ring,
# since it must stay 1.34 um from every MIM cap that it does not
# surround, so BCIN leaves on metal 2.
set bcin_y [expr {$cin_y0 - 4.82}]
set tcin_y [expr {$cin_y0 - 6.52}]
set y [cin_y 1]
via2 $bcin_x $y
vwire m2 $bcin_x 0.4 [expr {$bcin_y - 0.2}] [expr {$y + 0.2}]
track BCIN $bcin_y 0.4 [expr {$bcin_x - 0.2}]
vwire m5 $tcin_x 1.6 [expr {$tcin_y - 0.8}] [expr {[cin_y $last_row] + 0.8}]
set x [dict get $spine_x TCIN]
hwire m5 $tcin_y 1.6 [expr {$tcin_x - 0.8}] [expr {$x + 0.8}]
setbox [expr {$x - 0.59}] [expr {$tcin_y - 0.59}] [expr {$x + 0.59}] [expr {$tcin_y + 0.59}]
sky130::via4_draw
via3 $x $tcin_y
rect m3 [expr {$x - 0.3}] [expr {$tcin_y - 0.3}] [expr {$x + 0.3}] [expr {$tcin_y + 0.3}]
via2 $x $tcin_y
via1 $x $tcin_y
spine_reach TCIN $tcin_y

# dummy ring to the top corner of the C1/D1 tap ring
set ring_top [expr {$c1d1_y0 + ($c1d1_rows + 1) * $mos_pitch_y + 4.94}]
set y [cin_y [expr {$cin_rows - 1}]]
hwire m3 $y 0.6 [cin_x [expr {$cin_cols - 1}]] [expr {$ring_left + 0.3}]
vwire m3 $ring_left 0.6 [expr {$y - 0.3}] [expr {$ring_top + 0.3}]
mcon $ring_left $ring_top
via1 $ring_left $ring_top
via2 $ring_left $ring_top

# ------------------------------------------------------------------
# Spines and labels
# ------------------------------------------------------------------
foreach net $spines {
    set x [dict get $spine_x $net]
    set low [expr {[dict get $spine_low $net] - 0.4}]
    vwire m1 $x 1.0 $low [expr {[dict get $spine_high $net] + 0.4}]
    if {![dict exists $port_at $net]} {
        dict set port_at $net [list m1 $x [expr {$low + 0.2}]]
    }
}

set index 1
foreach net $ports {
    lassign [dict get $port_at $net] layer x y
    pin $net $layer $x $y $index
    incr index
}
foreach net $spines {
    if {[lsearch $ports $net] < 0} {
        lassign [dict get $port_at $net] layer x y
        pin $net $layer $x $y
    }
}

select top cell
puts "lpf_scn1 box [box values]"
if {![info exists int1_build]} {
    gds write $out/lpf_scn1.gds
    quit -noprompt
}
