# ------------------------------------------------------------------
# lpf_ota.tcl   OTA 1 rows, spines and Miller capacitor array
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------
# Units are um, in the coordinates of lpf_int1. The device rows sit
# below the switch column and the K21 array, each in its own tap ring,
# with gate tracks above and channel tracks below on metal 2. Every
# track ends on a metal 1 spine of its net at the left. The Miller
# units sit over the MOS arrays of lpf_scn1 and over the free place
# between them and the rows.

set ota_top       -57.0
set row_gap       1.0
set unit_gap      0.6
set ring_margin   0.6
set track_pitch   0.8
set stripe_width  1.2

# ccn comes first, right under the metal 5 spine of its top plates. ccp
# must stay right of x = -0.2, so that its metal 5 run clears that spine
# by the 1.6 um metal 5 spacing.
set ota_spines {
    ccn VSS VDD J1 VVG ccp OUT1 IB tail foldl foldr gsink degl degr
    gn gp pleft vabn vabp vcasn nstk pstk nsnk
}
set ota_spine_x0    -3.4
set ota_spine_pitch 1.6
set ota_rows_x0     35.6

# ------------------------------------------------------------------
# Miller array
# ------------------------------------------------------------------
set miller_x0     1.2
set miller_y0     -0.3
set miller_cols   19
set miller_rows   22
set extra_col0    4
set extra_cols    11
set ccn_spine_x   $ota_spine_x0
set ccp_spine_x   190.0
set ccn_drop_y    -40.0
set ccp_drop_y    -32.0
set out_drop_y    -36.0

# ------------------------------------------------------------------
# Unit kinds: generator, w, l, fingers
# ------------------------------------------------------------------
set kinds {
    pair     {pfet_01v8_lvt 40   1    2}
    mirror   {pfet_01v8_lvt 8    4    1}
    pout     {pfet_01v8_lvt 3    2    20}
    pstkout  {pfet_01v8_lvt 3    2    4}
    pstkab   {pfet_01v8_lvt 4    2    2}
    pab      {pfet_01v8_lvt 4.4  2    5}
    pabl     {pfet_01v8_lvt 4.4  2    10}
    rzp      {pfet_01v8_lvt 1.2  0.6  2}
    dabp     {pfet_01v8     8    8    16}
    sink     {nfet_01v8_lvt 8    4    1}
    ncas     {nfet_01v8     8    2    4}
    decap    {nfet_01v8     8    8    4}
    dabn     {nfet_01v8     8    8    16}
    nout     {nfet_01v8     4    2    40}
    nab      {nfet_01v8     2.2  2    5}
    nstkab   {nfet_01v8     2    2    2}
    nstk     {nfet_01v8     4    2    4}
    nsink    {nfet_01v8     1    4    2}
    nsnkref  {nfet_01v8     1    4    1}
    ncasbias {nfet_01v8     0.42 16   1}
    rzn      {nfet_01v8     0.8  0.8  2}
}

# ------------------------------------------------------------------
# Rows, top first
# ------------------------------------------------------------------
# A unit is {kind gate strip-nets}. Its strips run left to right, so a
# unit of n fingers lists n + 1 nets. A bar is a tap stripe.
set pair_a  {pair J1  {tail foldl tail}}
set pair_b  {pair VVG {tail foldr tail}}
set pair_x  {pair VDD {VDD VDD VDD}}
set pair_units [list $pair_x $pair_a $pair_b $pair_b $pair_a bar \
    $pair_a $pair_b $pair_b $pair_a bar $pair_a $pair_b $pair_b $pair_a bar \
    $pair_a $pair_b $pair_b $pair_a bar $pair_a $pair_b $pair_b $pair_a $pair_x]

# Mirror map: the second row is the first reversed, with the pcasn unit
# answered by psnk. Its middle L unit is answered by a P, which gives
# ptopl and ptopr 11 units each about nearly the same centre.
set mirror_map   TRTLTPTLTSTPTLLTPTLTCTPTLTPTRT
set mirror_drain {T tail R IB L pleft P gp S vabn C vcasn N nsnk}
proc mirror_row {map} {
    global mirror_drain
    set units [list {mirror VDD {VDD VDD}}]
    foreach letter [split $map ""] {
        if {$letter eq "X"} {
            lappend units {mirror VDD {VDD VDD}}
        } else {
            lappend units [list mirror IB [list [dict get $mirror_drain $letter] VDD]]
        }
    }
    lappend units {mirror VDD {VDD VDD}}
    return $units
}
set mirror_back [string replace [string map {C N} [string reverse $mirror_map]] 15 15 P]

proc alternate {first second fingers} {
    set nets {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend nets [expr {$k % 2 == 0 ? $first : $second}]
    }
    return $nets
}

set pout_unit [list pout gp [alternate VDD OUT1 20]]
set out_p_units [list $pout_unit $pout_unit \
    [list pstkout pstk [alternate VDD pstk 4]] \
    {pstkab vabp {pstk vabp pstk}} \
    [list pab vabp [alternate gp gn 5]] \
    [list pabl vabp [alternate pleft gsink 10]]]

set misc_p_units [list \
    {rzp VSS {ccp gp ccp}} \
    [list dabp vabp [alternate VDD VDD 16]]]

set sink_l {sink gsink {foldl degl}}
set sink_r {sink gsink {foldr degr}}
set sink_x {sink VSS {VSS VSS}}
set sink_units [list $sink_x $sink_l $sink_r $sink_r $sink_l $sink_l $sink_r \
    $sink_r $sink_l $sink_l $sink_r $sink_r $sink_l $sink_x \
    [list ncas vcasn [alternate foldl gsink 4]] \
    [list ncas vcasn [alternate foldr gn 4]]]

set decap_units [list \
    [list decap vcasn [alternate VSS VSS 4]] \
    [list dabn  vabn  [alternate VSS VSS 16]]]

set out_n_units [list \
    [list nout gn [alternate VSS OUT1 40]] \
    [list nab vabn [alternate gp gn 5]] \
    [list nab vabn [alternate pleft gsink 5]] \
    {nstkab vabn {nstk vabn nstk}} \
    [list nstk nstk [alternate nstk VSS 4]] \
    {nsnkref nsnk {nsnk VSS}} \
    {nsink nsnk {VSS vabp VSS}} \
    {ncasbias vcasn {vcasn VSS}} \
    {rzn VDD {ccn gn ccn}}]

set ota_rows [list \
    pair     p $pair_units \
    mirror1  p [mirror_row $mirror_map] \
    mirror2  p [mirror_row $mirror_back] \
    out_p    p $out_p_units \
    misc_p   p $misc_p_units \
    sink     n $sink_units \
    decap    n $decap_units \
    out_n    n $out_n_units \
    rdegl    r {{res {} {degl VSS}}} \
    rdegr    r {{res {} {degr VSS}}}]

# ------------------------------------------------------------------
# Device cells and their geometry
# ------------------------------------------------------------------
set kind_cell {}
foreach {kind spec} $kinds {
    lassign $spec model w l fingers
    dict set kind_cell $kind [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $w l $l nf $fingers guard 0 topc 1 botc 0]
}
set res_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 \
    w 1.41 l 50 guard 1]
set miller_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w 7 l 7 nx 1 ny 1 ccov $mim_cover]

# Offsets read from the generator's cells: strips at a pitch of l + 0.29,
# strip metal ending 0.155 (n) or 0.18 (p) below the diffusion, gate pads
# 0.23 high from 0.005 (n) or 0.025 (p) above it.
proc unit_shape {kind} {
    global kinds
    if {$kind eq "res"} {
        return [dict create half 27.855 top 1.48 bottom -1.48 strip_low -0.655 \
            strips {-26.0 26.0} gate {}]
    }
    lassign [dict get $kinds $kind] model w l fingers
    set pitch [expr {$l + 0.29}]
    set p [string match p* $model]
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips [expr {($k - $fingers / 2.0) * $pitch}]
    }
    set edge [expr {$fingers * $pitch / 2.0}]
    set gate_low [expr {$w / 2.0 + ($p ? 0.025 : 0.005)}]
    return [dict create \
        half    [expr {$edge + ($p ? 0.325 : 0.27)}] \
        top     [expr {$w / 2.0 + ($p ? 0.325 : 0.305)}] \
        bottom  [expr {-$w / 2.0 - ($p ? 0.49 : 0.335)}] \
        strip_low   [expr {-$w / 2.0 - ($p ? 0.18 : 0.155)}] \
        strips  $strips \
        gate    [list [expr {-$edge + 0.165}] [expr {$edge - 0.165}] \
                      $gate_low [expr {$gate_low + 0.23}] \
                      [expr {-$edge + $pitch / 2.0}]]]
}

proc ntap_stripe {x y1 y2} {
    setbox [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    paint nsc
    box grow n 0.08um
    box grow s 0.08um
    paint li
    box grow n 0.04um
    box grow s 0.04um
    paint nsd
}

# ------------------------------------------------------------------
# Row drawing
# ------------------------------------------------------------------
set ota_low  {}
set ota_high {}
proc ota_reach {net y} { reach ota_low ota_high $net $y }

proc ota_track {net y x_end} {
    global ota_spine_x
    set x [dict get $ota_spine_x $net]
    hwire m2 $y 0.4 [expr {min($x, $x_end) - 0.2}] [expr {max($x, $x_end) + 0.2}]
    via1 $x $y
    ota_reach $net $y
}

proc reach_right {name key x} {
    upvar $name reach
    if {![dict exists $reach $key] || $x > [dict get $reach $key]} {
        dict set reach $key $x
    }
}

proc body_net {type} {
    return [expr {$type eq "p" ? "VDD" : "VSS"}]
}

# Gate and channel nets of a row, and its extent about the centre line
proc row_plan {type units} {
    global ring_margin track_pitch
    set gates {}
    set channels [list [body_net $type]]
    set top 0.0
    set bottom 0.0
    foreach unit $units {
        if {$unit eq "bar"} {
            continue
        }
        lassign $unit kind gate nets
        if {$gate ne "" && [lsearch $gates $gate] < 0} {
            lappend gates $gate
        }
        foreach net $nets {
            if {[lsearch $channels $net] < 0} {
                lappend channels $net
            }
        }
        set shape [unit_shape $kind]
        set top    [expr {max($top, [dict get $shape top])}]
        set bottom [expr {min($bottom, [dict get $shape bottom])}]
    }
    set ring_top    [expr {$top + $ring_margin}]
    set ring_bottom [expr {$bottom - $ring_margin}]
    set above [expr {$ring_top + 0.6 + [llength $gates] * $track_pitch}]
    set below [expr {-$ring_bottom + 0.6 + [llength $channels] * $track_pitch}]
    return [dict create gates $gates channels $channels \
        ring_top $ring_top ring_bottom $ring_bottom above $above below $below]
}

proc draw_row {name type units y} {
    global unit_gap ring_margin track_pitch stripe_width ota_rows_x0
    global kind_cell res_cell

    set plan [row_plan $type $units]
    set gates    [dict get $plan gates]
    set channels [dict get $plan channels]
    set ring_top    [expr {$y + [dict get $plan ring_top]}]
    set ring_bottom [expr {$y + [dict get $plan ring_bottom]}]
    set gate_y {}
    set k 0
    foreach net $gates {
        dict set gate_y $net [expr {$ring_top + 0.6 + $k * $track_pitch}]
        incr k
    }
    set channel_y {}
    set k 0
    foreach net $channels {
        dict set channel_y $net [expr {$ring_bottom - 0.6 - $k * $track_pitch}]
        incr k
    }
    set reach {}

    # units left to right
    set x [expr {$ota_rows_x0 + $ring_margin}]
    set stripes {}
    set index 0
    foreach unit $units {
        if {$unit eq "bar"} {
            lappend stripes [expr {$x + $stripe_width / 2.0 - $unit_gap / 2.0}]
            set x [expr {$x + $stripe_width}]
            continue
        }
        lassign $unit kind gate nets
        set shape [unit_shape $kind]
        set half [dict get $shape half]
        set ux [expr {$x + $half}]
        set x  [expr {$ux + $half + $unit_gap}]

        if {$kind eq "res"} {
            setbox $ux $y $ux $y
            getcell $res_cell 90 child 0 0
        } else {
            place [dict get $kind_cell $kind] ${name}_$index $ux $y
        }
        incr index

        # strips down to the channel tracks
        set strip_low [expr {$y + [dict get $shape strip_low]}]
        foreach offset [dict get $shape strips] net $nets {
            set sx [expr {$ux + $offset}]
            set ty [dict get $channel_y $net]
            rect m1 [expr {$sx - 0.115}] $ty [expr {$sx + 0.115}] [expr {$strip_low + 0.05}]
            via1 $sx $ty
            reach_right reach $net $sx
        }

        # gate pads joined, then up to the gate track
        if {$gate ne ""} {
            lassign [dict get $shape gate] left right low high stub
            rect m1 [expr {$ux + $left}] [expr {$y + $low}] \
                    [expr {$ux + $right}] [expr {$y + $high}]
            set gx [expr {$ux + $stub}]
            set ty [dict get $gate_y $gate]
            rect m1 [expr {$gx - 0.13}] [expr {$y + $low}] [expr {$gx + 0.13}] $ty
            via1 $gx $ty
            reach_right reach "gate $gate" $gx
        }
    }
    set right [expr {$x - $unit_gap + $ring_margin}]
    set left  $ota_rows_x0

    # tap ring and stripes, joined to the body track at both ends
    if {$type eq "p"} {
        setbox $left $ring_bottom $right $ring_top
        sky130::nwell_draw
        foreach sx $stripes {
            ntap_stripe $sx [expr {$ring_bottom + 0.05}] [expr {$ring_top - 0.05}]
        }
    } elseif {$type eq "n"} {
        tap_ring $left $ring_bottom $right $ring_top
        foreach sx $stripes {
            tap_stripe $sx $ring_bottom $ring_top
        }
    }
    set body [body_net $type]
    set body_y [dict get $channel_y $body]
    if {$type ne "r"} {
        foreach bx [list $left $right] {
            mcon $bx [expr {$ring_bottom + 0.5}]
            rect m1 [expr {$bx - 0.13}] $body_y [expr {$bx + 0.13}] [expr {$ring_bottom + 0.6}]
            via1 $bx $body_y
        }
        dict set reach $body $right
    }

    # tracks to the spines
    foreach net $channels {
        ota_track $net [dict get $channel_y $net] [dict get $reach $net]
    }
    foreach net $gates {
        ota_track $net [dict get $gate_y $net] [dict get $reach "gate $net"]
    }
    return [list $left [expr {$y - [dict get $plan below]}] $right [expr {$y + [dict get $plan above]}]]
}

# ------------------------------------------------------------------
# OTA cell
# ------------------------------------------------------------------
load lpf_ota
box values 0 0 0 0

set ota_spine_x {}
set k 0
foreach net $ota_spines {
    dict set ota_spine_x $net [expr {$ota_spine_x0 + $k * $ota_spine_pitch}]
    incr k
}

set y $ota_top
set ota_right 0.0
foreach {name type units} $ota_rows {
    set plan [row_plan $type $units]
    set centre [expr {$y - [dict get $plan above]}]
    lassign [draw_row $name $type $units $centre] x1 y1 x2 y2
    puts [format "lpf_ota row %-8s x %.2f .. %.2f  y %.2f .. %.2f" $name $x1 $x2 $y1 $y2]
    set ota_right [expr {max($ota_right, $x2)}]
    set y [expr {$y1 - $row_gap}]
}
set ota_bottom $y

# ------------------------------------------------------------------
# Miller units
# ------------------------------------------------------------------
# Rows alternate ccn and ccp from the bottom. Bottom plates (OUT1) join
# on metal 3 along the rows and at both end columns. Top plates join on
# metal 5 rows, ccn at a spine on the left and ccp on the right, which
# keeps the two top-plate nets from crossing.
proc miller_x {c} { global miller_x0 mim_pitch_x; return [expr {$miller_x0 + $c * $mim_pitch_x}] }
proc miller_y {r} { global miller_y0 mim_pitch_y; return [expr {$miller_y0 + $r * $mim_pitch_y}] }

set miller_sites {}
for {set r 0} {$r < $miller_rows} {incr r} {
    for {set c 0} {$c < $miller_cols} {incr c} {
        lappend miller_sites $r $c
    }
}
for {set r -1} {$r >= -2} {incr r -1} {
    for {set c $extra_col0} {$c < $extra_col0 + $extra_cols} {incr c} {
        lappend miller_sites $r $c
    }
}

set miller_count {ccn 0 ccp 0}
set row_span {}
foreach {r c} $miller_sites {
    set x [miller_x $c]
    set y [miller_y $r]
    place $miller_cell miller_${r}_$c $x $y
    set net [expr {($r + 2) % 2 == 0 ? "ccn" : "ccp"}]
    dict incr miller_count $net
    setbox [expr {$x - 1.32}] [expr {$y - 0.59}] [expr {$x - 0.14}] [expr {$y + 0.59}]
    sky130::via4_draw
    if {[dict exists $row_span $r]} {
        lassign [dict get $row_span $r] low high
        dict set row_span $r [list [expr {min($low, $c)}] [expr {max($high, $c)}]]
    } else {
        dict set row_span $r [list $c $c]
    }
}

foreach r [dict keys $row_span] {
    lassign [dict get $row_span $r] low high
    set y [miller_y $r]
    for {set c $low} {$c < $high} {incr c} {
        rect m3 [expr {[miller_x $c] + 4.43}] [expr {$y - 2.0}] \
                [expr {[miller_x [expr {$c + 1}]] - 4.43}] [expr {$y + 2.0}]
    }
    if {($r + 2) % 2 == 0} {
        hwire m5 $y 1.6 [expr {$ccn_spine_x - 0.8}] [expr {[miller_x $high] - 0.02}]
    } else {
        hwire m5 $y 1.6 [expr {[miller_x $low] - 1.44}] [expr {$ccp_spine_x + 0.8}]
    }
}

# bottom plates between rows: both ends of the main array, and the
# first extra column
foreach c [list 0 [expr {$miller_cols - 1}]] {
    for {set r 0} {$r < $miller_rows - 1} {incr r} {
        set x [miller_x $c]
        rect m3 [expr {$x - 2.0}] [expr {[miller_y $r] + 3.6}] \
                [expr {$x + 2.0}] [expr {[miller_y [expr {$r + 1}]] - 3.6}]
    }
}
set x [miller_x $extra_col0]
for {set r -2} {$r < 0} {incr r} {
    rect m3 [expr {$x - 2.0}] [expr {[miller_y $r] + 3.6}] \
            [expr {$x + 2.0}] [expr {[miller_y [expr {$r + 1}]] - 3.6}]
}

# Top-plate spines down to the row spines, through a via stack
proc via_stack {x y} {
    setbox [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    sky130::via4_draw
    via3 $x $y
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via2 $x $y
    via1 $x $y
}

set top_y [miller_y [expr {$miller_rows - 1}]]
vwire m5 $ccn_spine_x 1.6 [expr {$ccn_drop_y - 0.8}] [expr {$top_y - $mim_pitch_y + 0.8}]
via_stack $ccn_spine_x $ccn_drop_y
ota_reach ccn $ccn_drop_y

set x [dict get $ota_spine_x ccp]
vwire m5 $ccp_spine_x 1.6 [expr {$ccp_drop_y - 0.8}] [expr {$top_y + 0.8}]
hwire m5 $ccp_drop_y 1.6 [expr {$x - 0.8}] [expr {$ccp_spine_x + 0.8}]
via_stack $x $ccp_drop_y
ota_reach ccp $ccp_drop_y

# bottom plates to OUT1
set x [dict get $ota_spine_x OUT1]
set cx [miller_x $extra_col0]
vwire m3 $cx 1.0 [expr {$out_drop_y - 0.5}] [expr {[miller_y -2] - 3.6}]
hwire m3 $out_drop_y 1.0 [expr {$x - 0.3}] [expr {$cx + 0.5}]
via2 $x $out_drop_y
via1 $x $out_drop_y
ota_reach OUT1 $out_drop_y

puts "lpf_ota miller units $miller_count"

# ------------------------------------------------------------------
# Joins to lpf_scn1
# ------------------------------------------------------------------
# J1 and VVG spines of lpf_scn1 are carried down past the switch column
# and across on metal 2, below every wire of lpf_scn1.
foreach {net y} {J1 -53.0 VVG -54.0} {
    set x [dict get $spine_x $net]
    vwire m1 $x 1.0 [expr {$y - 0.2}] [dict get $spine_low $net]
    via1 $x $y
    ota_track $net $y $x
}

lassign [dict get $port_at VDD] layer x y
set y [expr {$y - 0.1}]
rect m1 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
via1 $x $y
ota_track VDD $y $x

set x [expr {-$mos_pitch_x / 2.0}]
set y -55.0
vwire m3 $x 0.6 [expr {$y - 0.3}] -50.0
via2 $x $y
ota_track VSS $y $x

# ------------------------------------------------------------------
# Spines
# ------------------------------------------------------------------
foreach net $ota_spines {
    vwire m1 [dict get $ota_spine_x $net] 1.0 \
        [expr {[dict get $ota_low $net] - 0.4}] [expr {[dict get $ota_high $net] + 0.4}]
}

puts "lpf_ota box $ota_right $ota_bottom"
