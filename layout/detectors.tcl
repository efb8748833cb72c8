# Envelope detectors layout

load detectors -silent
set ::top_cell detectors

set width 140
# everything above the sink block is lifted by one sink row
set lift 3.18
set height [expr {111 + $lift}]

# Floorplan. The matched devices sit in the middle: the sink block, the
# follower row over it and the three identical input tiles over the row.
set x_centre 69.4
set y_sink 22
set y_row [expr {47 + $lift}]
set y_tile [expr {65 + $lift}]
set tile_pitch 23
set sink_length 32
set sink_box 33.4
set sink_x0 [expr {$x_centre - $sink_box}]

# Follower row, common centroid about the middle: D dummy, M replica. Every
# follower sits between replicas or a dummy, never beside another detector's
# follower, so that its gate stub sees the same neighbours.
set row_order {D P M N M R M R M N M P D}
set row_pitch 1.65
set row_x0 [expr {$x_centre - [llength $row_order] * $row_pitch / 2.0}]

# Sink block, two columns of half sinks, rows from the bottom. K is the
# reference MK1/MK2, so every group has its centroid at the block's centre.
set sink_rows {{D D} {P N} {R K} {K K} {K R} {N P} {D D}}

# Tracks over the row: shields and gates, then the drain nets
array set gate_y {S0 55.0 P 55.6 S1 56.2 N 56.8 S2 57.4 R 58.0 S3 58.6}
array set drain_y {P 59.6 N 60.4 R 61.2 M 62.0}
# source buses under the row
array set source_y {P 42.6 N 43.4 R 44.2 M 45.2}
foreach name {gate_y drain_y source_y} {
    foreach key [array names $name] {
        set ${name}($key) [expr {[set ${name}($key)] + $lift}]
    }
}

# Tiles left to right, R P N, so that outp stays left of outn
array set tile_x {}
set lead_x0 57.9
foreach detector {R P N} k {0 1 2} {
    set tile_x($detector) [expr {$lead_x0 - 17.6 + $k * $tile_pitch}]
}
set gate_left [expr {$lead_x0 - 0.5}]
set gate_right [expr {$lead_x0 + 2 * $tile_pitch + 0.5}]

proc at {name port} { return $::port_at($name,$port) }

# tie a one-finger NMOS dummy's gate, drain and source to its ring
proc tie_dummy {name} {
    lassign [at $name box] x1 y1 x2 y2
    lassign [at $name D] xd yd
    lassign [at $name S] xs ys
    rect metal1 $x1 [expr {$yd - 0.2}] [expr {$xd + 0.1}] [expr {$yd + 0.2}]
    rect metal1 [expr {$xs - 0.1}] [expr {$ys - 0.2}] $x2 [expr {$ys + 0.2}]
    lassign [at $name G] xg yg
    rect metal1 [expr {$xg - 0.175}] [expr {$yg - 0.1}] [expr {$xg + 0.175}] $y2
    set yb [expr {$y1 + $y2 - $yg}]
    rect metal1 [expr {$xg - 0.175}] $y1 [expr {$xg + 0.175}] [expr {$yb + 0.1}]
}

# widen the Metal2 gate pads of a one-finger device to the minimum area
proc gate_pads {name} {
    lassign [at $name G] xg yg
    lassign [at $name box] x1 y1 x2 y2
    rect metal2 [expr {$xg - 0.2}] [expr {$yg + 0.1}] [expr {$xg + 0.2}] [expr {$yg + 0.445}]
    set yb [expr {$y1 + $y2 - $yg}]
    rect metal2 [expr {$xg - 0.2}] [expr {$yb - 0.445}] [expr {$xg + 0.2}] [expr {$yb - 0.1}]
}

# stack from a resistor head's Metal2 pad up to metal "to"
proc head_stack {name end to} {
    lassign [at $name $end] x y
    via via2 $x $y 0
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    for {set level 3} {$level < $to} {incr level} {
        via via$level $x $y
    }
    return [list $x $y]
}

# Stack from Metal4 at x y up to TopMetal1. The Metal5 pad must clear any
# MIM bottom plate by 0.21 um.
proc up_to_top {x y} {
    via via4 $x $y
    via via5 $x $y
}

# draw the supply rails
rect metal4 0 0 $width 4
rect metal4 0 [expr {$height - 4}] $width $height
pin vss metal4 1 2
pin vdd metal4 1 [expr {$height - 2}]

# Place the sink block. The half sinks abut, so neighbours share a ring.
set row 0
foreach pattern $sink_rows {
    set y [expr {$y_sink + $row * 3.18}]
    foreach letter $pattern column {0 1} {
        set name sink$row$column
        device $name sg13_lv_nmos [expr {$sink_x0 + $column * $sink_box}] $y \
            w 2 l $sink_length nf 1 guard 1 viasrc 100 viadrn 100
        set sink_of($row,$column) $letter
        # tie the source, at the right end, to the ring
        lassign [at $name S] xs ys
        lassign [at $name box] x1 y1 x2 y2
        rect metal1 [expr {$xs - 0.15}] [expr {$ys - 0.2}] [expr {$x2 + 0.08}] [expr {$ys + 0.2}]
        if {$letter eq "D"} {
            lassign [at $name D] xd yd
            rect metal1 [expr {$x1 - 0.08}] [expr {$yd - 0.2}] [expr {$xd + 0.15}] [expr {$yd + 0.2}]
            # gate strips to the ring at the left end
            rect metal1 [expr {$x1 + 0.9}] $y1 [expr {$x1 + 1.6}] $y2
        }
    }
    incr row
}
set sink_top [expr {$y_sink + 7 * 3.18}]

# Join the sink gates to vsink on a Metal3 riser in the middle of each column
set vsink_x [list [expr {$sink_x0 + $sink_box / 2.0}] [expr {$sink_x0 + 1.5 * $sink_box}]]
foreach x $vsink_x {
    wire metal3 0.3 $x [expr {$y_sink - 1.2}] $x [expr {$sink_top - 3.18}]
    for {set row 1} {$row <= 5} {incr row} {
        set y [expr {$y_sink + $row * 3.18}]
        via via2 $x [expr {$y + 0.37}] 0
        via via2 $x [expr {$y + 2.81}] 0
    }
}
set y_vsink [expr {$y_sink - 1.2}]
wire metal3 0.3 17.8 $y_vsink [lindex $vsink_x 1] $y_vsink

# Take the sink drains out on Metal3 stubs. The reference drains join the
# vsink riser; the others reach Metal4 lanes, left of each column's drains.
array set lane_x [list 0,P 35.4 0,R 34.6 0,N 33.0 1,P 66.4 1,R 67.2 1,N 68.0]
for {set row 1} {$row <= 5} {incr row} {
    foreach column {0 1} {
        set name sink$row$column
        set letter $sink_of($row,$column)
        lassign [at $name D] xd yd
        via via2 $xd $yd 0
        if {$letter eq "K"} {
            set x [lindex $vsink_x $column]
            rect metal3 [expr {$xd - 0.2}] [expr {$yd - 0.2}] $x [expr {$yd + 0.2}]
            continue
        }
        set x $lane_x($column,$letter)
        rect metal3 [expr {$x - 0.2}] [expr {$yd - 0.2}] [expr {$xd + 0.2}] [expr {$yd + 0.2}]
        via via3 $x $yd
        set lane_end($column,$letter) $yd
    }
}

# run the lanes up to their source buses
foreach key [array names lane_end] {
    lassign [split $key ,] column letter
    set x $lane_x($key)
    wire metal4 0.3 $x $lane_end($key) $x $source_y($letter)
    via via3 $x $source_y($letter)
}

# Place the follower row. Every slot is one finger of 6 um, abutted.
set k 0
foreach letter $row_order {
    set name row$k
    set x [expr {$row_x0 + $k * $row_pitch}]
    device $name sg13_lv_nmos $x $y_row w 6 l 0.25 nf 1 guard 1
    gate_pads $name
    straps $name 1 6
    lassign [at $name dbar] xd yd
    lassign [at $name sbar] - ys xs
    via via3 $xd $yd
    via via3 $xs $ys
    if {$letter eq "D"} {
        # Tie the dummy to its ring, but draw its stubs like a replica's
        # without their vias, so that the end followers see the same neighbours
        tie_dummy $name
        lassign [at $name G] xg yg
        rect metal2 [expr {$xg - 0.1}] $yg [expr {$xg + 0.1}] [expr {$drain_y(M) + 0.15}]
        wire metal4 0.3 $xd $yd $xd $drain_y(M)
        wire metal4 0.3 $xs $ys $xs $source_y(M)
        # the drain riser also ties the shields
        foreach key {S0 S1 S2 S3} {
            via via3 $xd $gate_y($key)
        }
        incr k
        continue
    }

    # drains up to their track, sources down to their bus
    wire metal4 0.3 $xd $yd $xd $drain_y($letter)
    via via3 $xd $drain_y($letter)
    wire metal4 0.3 $xs $ys $xs $source_y($letter)
    via via3 $xs $source_y($letter)

    # Gate up on Metal2 to its track, the replica's to vbias. Every follower's
    # stub runs up to the top gate track, so that all have one length.
    lassign [at $name G] xg yg
    set yt [expr {$letter eq "M" ? $drain_y(M) : $gate_y($letter)}]
    set ye [expr {$letter eq "M" ? $drain_y(M) : $gate_y(R)}]
    rect metal2 [expr {$xg - 0.1}] $yg [expr {$xg + 0.1}] [expr {$ye + 0.15}]
    via via2 $xg $yt 0
    incr k
}

# tie the row's ring to the sink block's
foreach k {0 12} {
    set x [expr {$row_x0 + ($k + 0.5) * $row_pitch}]
    rect metal1 [expr {$x - 0.3}] [expr {$sink_top - 0.08}] [expr {$x + 0.3}] [expr {$y_row + 0.08}]
}

# Draw the gate tracks between vss shields, all of one length
foreach key {S0 S1 S2 S3} {
    wire metal3 0.2 [expr {$gate_left - 1.0}] $gate_y($key) [expr {$gate_right + 2.6}] $gate_y($key)
}
foreach key {P N R} {
    wire metal3 0.2 $gate_left $gate_y($key) $gate_right $gate_y($key)
}


# source buses, all of one length
foreach key {P N R} {
    wire metal3 0.3 32.5 $source_y($key) 111.2 $source_y($key)
}

# Input tiles, translated copies: XCC with its bottom plate on the gate, XRB
# beside it with the gate at its lower head, XCFOL and the header above.
# The gate leaves the tile on one Metal4 lead down to its track.
foreach detector {R P N} {
    set tx $tile_x($detector)
    device cc$detector cap_cmim $tx $y_tile w 16 l 16
    device rb$detector rppd [expr {$tx + 18.5}] $y_tile w 0.5 l 38 bar 0

    # join the bottom plate and the lower head, and take the lead down
    set yj [expr {$y_tile + 0.71}]
    set xl [expr {$tx + 17.6}]
    via via4 [expr {$tx + 16.7}] $yj
    head_stack rb$detector R2 4
    wire metal4 0.3 [expr {$tx + 16.7}] $yj [expr {$tx + 19.31}] $yj
    # every lead runs down to the lowest gate track, so that all have one length
    wire metal4 0.3 $xl $yj $xl $gate_y(P)
    via via3 $xl $gate_y($detector)

    # tie the resistor's ring down to the top shield
    set xv [expr {$tx + 19.9}]
    stack 1 4 $xv $y_tile
    wire metal4 0.3 $xv $y_tile $xv $gate_y(S3)
    via via3 $xv $gate_y(S3) 0
}

# Drain tracks, each across the row and all the follow leads
set follow_offset -1.64
foreach key {P N R} {
    wire metal3 0.3 [expr {$tile_x(R) + $follow_offset - 0.5}] $drain_y($key) \
        [expr {$tile_x(N) + 20.6}] $drain_y($key)
}

# Header and follower hold cap in each tile, follow on a Metal4 lead at the
# tile's left side
set y_header [expr {96 + $lift}]
set y_cfol [expr {$y_tile + 19.2}]
set y_enable [expr {94.5 + $lift}]
foreach detector {R P N} {
    set tx $tile_x($detector)
    set xf [expr {$tx + $follow_offset}]
    device cfol$detector cap_cmim $tx $y_cfol w 8 l 8
    small_mos hdr$detector sg13_lv_pmos [expr {$tx + 12.0}] $y_header 2
    lassign [at hdr$detector drain] xd yd

    # follow: track, lead, hold cap and header drain
    via via3 $xf $drain_y($detector)
    wire metal4 0.3 $xf $drain_y($detector) $xf $yd
    wire metal4 0.3 $xf $yd $xd $yd
    set yc [expr {$y_cfol + 4.6}]
    up_to_top $xf $yc
    wire metal6 1.7 $xf $yc [expr {$tx + 4.6}] $yc

    # hold cap's bottom plate to the resistor's ring
    set xr [expr {$tx + 18.5}]
    rect metal5 [expr {$tx + 8.0}] [expr {$yc - 0.45}] $xr [expr {$yc + 0.45}]
    stack 1 5 $xr $yc

    # header ring up to the vdd rail, gate down to enable_b
    lassign [at hdr$detector box] x1 y1 x2 y2
    set xs [expr {$tx + 12.5}]
    rect metal1 [expr {$xs - 0.13}] [expr {$y2 - 0.05}] [expr {$xs + 0.13}] [expr {$height - 1.8}]
    stack 1 4 $xs [expr {$height - 2}]
    lassign [gate_via hdr$detector bottom] xg yg
    wire metal2 0.2 $xg $yg $xg $y_enable
    via via2 $xg $y_enable

    # vbias into the upper head
    head_stack rb$detector R1 3
}
set y_vbias_top [lindex [at rbN R1] 1]
wire metal3 0.4 11.0 $y_enable [expr {$width - 2.0}] $y_enable

# Inputs on TopMetal1. The outp and outn leads rise from their XCC to pads
# on the top edge; the tap lead leaves its XCC to the left and drops to the
# left edge. The outp and outn leads carry a dangling stub and branches that
# balance the tap lead's longer run and the tap detector's 0.2 to 0.3 fF more
# gate wiring. Their lengths were set on the RC extraction, at about 0.11 fF
# an um; each fF on an input moves its rise by about 0.17%.
set stub_length 16.0
array set branch_length {P 22.0 N 15.3}
foreach detector {P N} {
    set tx $tile_x($detector)
    rect metal6 [expr {$tx + 13}] [expr {$y_tile + 15}] [expr {$tx + 15}] $height
    rect metal6 [expr {$tx + 12.5}] [expr {$height - 3}] [expr {$tx + 15.5}] $height
    set y_stub [expr {$y_tile + 36}]
    wire metal6 1.64 [expr {$tx + 14}] $y_stub [expr {$tx + 17.5}] $y_stub
    wire metal6 1.64 [expr {$tx + 17.5}] $y_stub [expr {$tx + 17.5}] [expr {$y_stub - $stub_length}]
    # the branches run left over the header, at most 12 um each
    set rest $branch_length($detector)
    foreach dy {32.4 36} {
        set length [expr {min($rest, 12.0)}]
        set rest [expr {$rest - $length}]
        if {$length <= 0} continue
        set y [expr {$y_tile + $dy}]
        wire metal6 1.64 [expr {$tx + 14}] $y [expr {$tx + 13 - $length}] $y
    }
}
pin outp metal6 [expr {$tile_x(P) + 14}] [expr {$height - 1.5}]
pin outn metal6 [expr {$tile_x(N) + 14}] [expr {$height - 1.5}]
set y_tap 52
set x_tap_turn 3.0
set y_tap_lead [expr {$y_tile + 2}]
wire metal6 1.64 [expr {$tile_x(R) + 2}] $y_tap_lead $x_tap_turn $y_tap_lead
wire metal6 1.64 $x_tap_turn $y_tap_lead $x_tap_turn $y_tap
via_array via5 [expr {$x_tap_turn - 0.6}] $y_tap [expr {$x_tap_turn + 0.6}] $y_tap
rect metal5 0 [expr {$y_tap - 0.8}] [expr {$x_tap_turn + 0.8}] [expr {$y_tap + 0.8}]
pin tap metal5 0.5 $y_tap

# Hold caps under the sink block, R in the middle, all on one centre. Each
# source lane comes down from the block and turns into its cap.
set y_hold 5.5
array set hold_x [list N [expr {$x_centre - 21.2}] R [expr {$x_centre - 6.6}] P [expr {$x_centre + 8.0}]]
array set hold_turn {N 19.4 R 20.0 P 20.6}
foreach detector {N R P} {
    set x $hold_x($detector)
    device ch$detector cap_cmim $x $y_hold w 12 l 12
    set xc [expr {$x + 6.6}]
    set xl $lane_x(0,$detector)
    wire metal4 0.3 $xl $hold_turn($detector) $xl $lane_end(0,$detector)
    wire metal4 0.3 $xl $hold_turn($detector) $xc $hold_turn($detector)
    up_to_top $xc $hold_turn($detector)
    wire metal6 1.7 $xc $hold_turn($detector) $xc [expr {$y_hold + 6.6}]

    # bottom plate down to the rail
    rect metal5 [expr {$x + 2}] 1 [expr {$x + 11.2}] [expr {$y_hold + 1}]
    via_array via4 [expr {$x + 2.2}] 1.2 [expr {$x + 11}] 3.8
}

# tie the sink block's ring down to the rail
foreach x [list [expr {$sink_x0 + 1.2}] $x_centre [expr {$sink_x0 + 2 * $sink_box - 1.2}]] {
    rect metal1 [expr {$x - 0.3}] 1.8 [expr {$x + 0.3}] [expr {$y_sink + 0.08}]
    stack 1 4 $x 2
}

# Filters, one group a detector, stacked in the right column
set gx 109
array set group_y {R 5.5 N 17.8 P 30.1}
array set source_lane {R 106.9 N 107.7}
foreach detector {R N P} {
    set y $group_y($detector)
    device rf1$detector rppd $gx $y w 0.5 l 9.5 bar 0
    device rf2$detector rppd [expr {$gx + 2.6}] $y w 0.5 l 9.5 bar 0
    device cf1$detector cap_cmim [expr {$gx + 6.2}] $y w 8 l 8
    device cf2$detector cap_cmim [expr {$gx + 16.2}] $y w 7 l 7

    # source into the upper head of the first resistor
    lassign [head_stack rf1$detector R1 4] xh yh
    if {$detector eq "P"} {
        wire metal4 0.3 $xh $yh $xh $source_y(P)
        via via3 $xh $source_y(P)
    } else {
        set xl $source_lane($detector)
        wire metal4 0.3 $xl $source_y($detector) $xl $yh
        wire metal4 0.3 $xl $yh $xh $yh
        via via3 $xl $source_y($detector)
    }

    # filter: the lower heads and the first cap
    lassign [at rf1$detector R2] xa ya
    lassign [at rf2$detector R2] xb yb
    wire metal2 0.3 $xa $ya [expr {$gx + 4.9}] $ya
    set yf [expr {$y + 4.6}]
    wire metal2 0.3 [expr {$gx + 4.9}] $ya [expr {$gx + 4.9}] $yf
    stack 2 6 [expr {$gx + 4.9}] $yf
    wire metal6 1.7 [expr {$gx + 4.9}] $yf [expr {$gx + 10.8}] $yf

    # out: upper head of the second resistor, the second cap, the pin
    lassign [head_stack rf2$detector R1 4] xo yo
    set xs [expr {$gx + 25.2}]
    set yc [expr {$y + 4.1}]
    wire metal4 0.4 $xo $yo [expr {$width - 0.2}] $yo
    wire metal4 0.4 $xs $yo $xs $yc
    up_to_top $xs $yc
    wire metal6 1.7 $xs $yc [expr {$gx + 20.3}] $yc
    set out_y($detector) $yo

    # rings down to the group below, or the rail
    foreach name [list rf1$detector rf2$detector] {
        lassign [at $name box] x1 y1 x2 y2
        set xm [expr {($x1 + $x2) / 2.0}]
        rect metal1 [expr {$xm - 0.3}] [expr {$y1 - 0.82}] [expr {$xm + 0.3}] [expr {$y1 + 0.08}]
        if {$detector eq "R"} {
            rect metal1 [expr {$xm - 0.3}] 1.8 [expr {$xm + 0.3}] $y1
            stack 1 4 $xm 2
        }
    }
}
pin detp metal4 [expr {$width - 0.5}] $out_y(P)
pin detn metal4 [expr {$width - 0.5}] $out_y(N)
pin detr metal4 [expr {$width - 0.5}] $out_y(R)

# join the filter caps' bottom plates in two columns down to the rail
foreach x1 [list [expr {$gx + 6.2}] [expr {$gx + 18.6}]] x2 [list [expr {$gx + 12.0}] [expr {$gx + 24.4}]] {
    rect metal5 $x1 1 $x2 [expr {$group_y(P) + 8}]
    via_array via4 [expr {$x1 + 0.2}] 1.2 [expr {$x2 - 0.2}] 3.8
}

# Off clamps on the outputs, right of the filters, gates on enable_b
set x_enable_right [expr {$width - 2.0}]
foreach detector {R N P} {
    set x [expr {$gx + 27.3}]
    set y [expr {$group_y($detector) + 1.0}]
    small_mos off$detector sg13_lv_nmos $x $y 1
    lassign [at off$detector drain] xd yd
    wire metal4 0.3 $xd $yd $xd $out_y($detector)
    lassign [gate_via off$detector top] xg yg
    wire metal2 0.2 $xg $yg $x_enable_right $yg
    via via2 $x_enable_right $yg
    lassign [at off$detector box] x1 y1 x2 y2
    set xm [expr {$x + 0.5}]
    if {$detector eq "R"} {
        rect metal1 [expr {$xm - 0.13}] 1.8 [expr {$xm + 0.13}] [expr {$y1 + 0.05}]
        stack 1 4 $xm 2
    } else {
        rect metal1 [expr {$xm - 0.13}] [expr {$below - 0.05}] [expr {$xm + 0.13}] [expr {$y1 + 0.05}]
    }
    set below $y2
}
wire metal3 0.3 $x_enable_right 8 $x_enable_right $y_enable

# Bias hold cap in two units right of the tiles, top plates on vbias
set x_hold_bias 109.0
foreach name {cb1 cb2} y {47.0 77.5} {
    device $name cap_cmim $x_hold_bias $y w 28.3 l 28.3
}
rect metal6 [expr {$x_hold_bias + 10}] 70 [expr {$x_hold_bias + 19}] 85
rect metal5 [expr {$x_hold_bias + 10}] 75 [expr {$x_hold_bias + 19}] 79
rect metal5 [expr {$gx + 18.6}] [expr {$group_y(P) + 8}] [expr {$gx + 24.4}] 48
via via3 107.0 $drain_y(M)
up_to_top 107.0 $drain_y(M)
wire metal6 1.7 107.0 $drain_y(M) [expr {$x_hold_bias + 5}] $drain_y(M)

# Shift resistor at the left of the sink block, shift at its upper head
device rx rppd 28 6 w 1 l 60 bar 0
lassign [head_stack rx R1 4] xh yh
wire metal4 0.3 $xh $yh $xh $source_y(M)
via via3 $xh $source_y(M)
wire metal3 0.3 $xh $source_y(M) [expr {$row_x0 + 10.5 * $row_pitch}] $source_y(M)
lassign [head_stack rx R2 4] xh yh
wire metal4 0.4 $xh $yh $xh 2
rect metal1 [expr {$xh - 0.3}] 1.8 [expr {$xh + 0.3}] 6.08
stack 1 3 $xh 2

# Bias mirror units and their enable switches under the vdd rail
set y_mirror [expr {97 + $lift}]
device mu1 sg13_lv_pmos 5 $y_mirror w 4 l 1 nf 2 guard 1 conn_gates 1 viasrc 90 viadrn 90
straps mu1 2 3.8
device mu2 sg13_lv_pmos 14 $y_mirror w 1.6 l 1 nf 1 guard 1 viasrc 90 viadrn 90
straps mu2 1 1.4
gate_pads mu2

# Each switch sits so that its source bar lines up with its unit's drain bar
foreach {switch unit x} {men1 mu1 10.5 men2 mu2 18.3} {
    lassign [at $unit dbar] - yd
    device $switch sg13_lv_pmos $x [expr {$yd - 0.94}] w 4 l 0.13 nf 1 guard 1
    straps $switch 1 4
    gate_pads $switch
    lassign [at $switch sbar] - ys xs
    lassign [at $unit dbar] x1 - x2
    rect metal3 [expr {$x1 - 0.15}] [expr {$yd - 0.2}] [expr {$xs + 0.15}] [expr {$yd + 0.2}]
}

# unit sources up to the rail
foreach unit {mu1 mu2} {
    lassign [at $unit sbar] x1 ys x2
    set x [lindex [columns $unit [expr {$unit eq "mu1" ? 2 : 1}]] 1]
    via via3 $x $ys
    wire metal4 0.4 $x $ys $x [expr {$height - 2}]
}

# mirror and switch rings up to the rail
foreach name {mu1 mu2 men1 men2} {
    lassign [at $name box] x1 y1 x2 y2
    set x [expr {$x2 - 0.35}]
    rect metal1 [expr {$x - 0.2}] [expr {$y2 - 0.05}] [expr {$x + 0.2}] [expr {$height - 1.8}]
    stack 1 4 $x [expr {$height - 2}]
}

# vbp from the left edge to both unit gates
set y_vbp [expr {103.0 + $lift}]
via via3 4.2 $y_vbp
rect metal4 0 [expr {$y_vbp - 0.3}] 4.4 [expr {$y_vbp + 0.3}]
pin vbp metal4 0.5 $y_vbp
set vbp_right [lindex [at mu2 G] 0]
wire metal3 0.4 4.2 $y_vbp $vbp_right $y_vbp
foreach {unit port} {mu1 G mu2 G} {
    lassign [at $unit $port] xg yg
    rect metal2 [expr {$xg - 0.1}] $yg [expr {$xg + 0.1}] [expr {$y_vbp + 0.15}]
    via via2 $xg $y_vbp 0
}

# Off clamps on vbias and vsink, drains under the switch drains
foreach {clamp switch} {moff1 men1 moff2 men2} {
    lassign [at $switch dbar] xd yd
    small_mos $clamp sg13_lv_nmos [expr {$xd + 0.255}] [expr {86 + $lift}] 1
    lassign [at $clamp drain] xc yc
    via via3 $xd $yd
    wire metal4 0.3 $xd $yd $xd $yc
    lassign [gate_via $clamp top] xg yg
    wire metal2 0.2 $xg $yg $xg $y_enable
    via via2 $xg $y_enable
    lassign [at $clamp box] x1 y1 x2 y2
    set xm [expr {$xg + 0.5}]
    rect metal1 [expr {$xm - 0.13}] 1.8 [expr {$xm + 0.13}] [expr {$y1 + 0.05}]
    stack 1 4 $xm 2
    set switch_drain($switch) [list $xd $yc]
}

# vbias down to its track, vsink down to its line
lassign $switch_drain(men1) x y
wire metal4 0.3 $x $y $x $drain_y(M)
via via3 $x $drain_y(M)
wire metal3 0.3 $x $drain_y(M) 107.0 $drain_y(M)
lassign [at men1 dbar] x1 y
wire metal3 0.4 $x1 $y_vbias_top [expr {$tile_x(N) + 19.31}] $y_vbias_top
lassign $switch_drain(men2) x y
wire metal4 0.3 $x $y $x $y_vsink
via via3 $x $y_vsink

# switch gates down to enable_b
foreach switch {men1 men2} {
    lassign [at $switch G] xg yg
    lassign [at $switch box] x1 y1 x2 y2
    set yb [expr {$y1 + $y2 - $yg}]
    rect metal2 [expr {$xg - 0.1}] $y_enable [expr {$xg + 0.1}] $yb
    via via2 $xg $y_enable
}

# Enable inverter, PMOS over NMOS
set x_inverter 24.0
small_mos minvn sg13_lv_nmos $x_inverter [expr {89.6 + $lift}] 0.5
small_mos minvp sg13_lv_pmos $x_inverter [expr {92.6 + $lift}] 1
lassign [gate_via minvn top] x y_low
lassign [gate_via minvp bottom] x y_high
wire metal2 0.2 $x $y_low $x $y_high
lassign [at minvn drain] x_enb y_low
lassign [at minvp drain] x_enb y_high
wire metal3 0.2 $x_enb $y_low $x_enb $y_enable

# test_en from the left edge into the PMOS's top gate pad
set y_test [expr {96.0 + $lift}]
lassign [gate_via minvp top] x y
wire metal2 0.2 $x $y $x $y_test
via via2 $x $y_test
rect metal3 0 [expr {$y_test - 0.2}] $x [expr {$y_test + 0.2}]
pin test_en metal3 0.5 $y_test

# inverter rings to the rails
lassign [at minvp box] x1 y1 x2 y2
set xm [expr {$x_inverter + 0.5}]
rect metal1 [expr {$xm - 0.13}] [expr {$y2 - 0.05}] [expr {$xm + 0.13}] [expr {$height - 1.8}]
stack 1 4 $xm [expr {$height - 2}]
lassign [at minvn box] x1 y1 x2 y2
rect metal1 [expr {$xm - 0.13}] 1.8 [expr {$xm + 0.13}] [expr {$y1 + 0.05}]
stack 1 4 $xm 2

select top cell
puts [format "detectors: %.2f um by %.2f um" $width $height]
