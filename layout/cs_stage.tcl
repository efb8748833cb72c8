# CS stage layout

load cs_stage -silent
set ::top_cell cs_stage

# Sizes follow cells/cs_stage.spice. Generator widths are per finger.
set cc_side 29
set cc_count 8
set cvc_side 29
set cvc_count 3
set cs_finger 10
set cs_height [expr {$cs_finger + 0.74}]
set height [expr {82.5 + 2 * ($cc_side + 1.2) + 2 + 6}]
set width [expr {4 * ($cc_side + 3.2) + 60.7}]

# The CS row is built of two-finger units, so that M_CS and its replica are the
# same unit in the same surroundings. A is an M_CS unit, B a replica unit, D a
# dummy. The order is symmetric, so both devices have their centroid at the
# middle of the row.
set unit_order {D A A A B A A A A A B A A A A A B A A A D}

# rails, VDD at the bottom and VSS at the top
rect metal4 0 0 $width 4
rect metal4 0 [expr {$height - 4}] $width $height
pin vdd metal4 1 2
pin vss metal4 1 [expr {$height - 2}]

# NMOS and PMOS with the drain and source columns strapped on Metal3
# Long devices get shorter source and drain vias, because full ones end too close to
# the gate bars. One-finger devices get wider Metal2 gate pads, because the generator's bottom pad
# alone is under the Metal2 minimum area.
proc nmos {name x y wf l nf} {
    set cover [expr {$l >= 0.5 ? 80 : 100}]
    device $name sg13_lv_nmos $x $y w $wf l $l nf $nf guard 1 conn_gates 1 viasrc $cover viadrn $cover
    straps $name $nf $wf [expr {min(3.0, max(0.4, 0.3 * $wf))}]
    if {$nf == 1} { gate_pads $name }
}
proc pmos {name x y wf l nf} {
    device $name sg13_lv_pmos $x $y w $wf l $l nf $nf guard 1 conn_gates 1 viasrc 90 viadrn 90
    straps $name $nf $wf [expr {min(3.0, max(0.4, 0.3 * $wf))}]
    if {$nf == 1} { gate_pads $name }
}
proc gate_pads {name} {
    lassign $::port_at($name,G) xg yg
    lassign $::port_at($name,box) x1 y1 x2 y2
    rect metal2 [expr {$xg - 0.2}] [expr {$yg + 0.1}] [expr {$xg + 0.2}] [expr {$yg + 0.445}]
    set yb [expr {$y1 + $y2 - $yg}]
    rect metal2 [expr {$xg - 0.2}] [expr {$yb - 0.445}] [expr {$xg + 0.2}] [expr {$yb - 0.1}]
}

# recorded port or box
proc at {name port} { return $::port_at($name,$port) }

# guard rings to their rail: NMOS to vss, PMOS to vdd, through a Metal1 spur
proc ring_down {name} {
    lassign [at $name box] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    rect metal1 [expr {$xc - 0.3}] 1.8 [expr {$xc + 0.3}] $y1
    stack 1 4 $xc 2
}
proc ring_to {name y} {
    lassign [at $name box] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    rect metal1 [expr {$xc - 0.3}] [expr {$y - 0.2}] [expr {$xc + 0.3}] $y1
    stack 1 3 $xc $y
}
proc ring_up {name} {
    lassign [at $name box] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    rect metal1 [expr {$xc - 0.3}] $y2 [expr {$xc + 0.3}] [expr {$::height - 1.8}]
    stack 1 4 $xc [expr {$::height - 2}]
}

# gate bar of a MOS brought out past its left or right end on Metal2, then up to metal "to"
proc gate_out {name side to {bar top}} {
    lassign [at $name box] x1 y1 x2 y2
    set yg [lindex [at $name G] 1]
    if {$bar eq "bottom"} {
        set yg [expr {$y1 + $y2 - $yg}]
    }
    set xe [expr {$side eq "left" ? $x1 - 0.8 : $x2 + 0.8}]
    set xg [lindex [at $name G] 0]
    wire metal2 0.28 $xg $yg $xe $yg
    stack 2 $to $xe $yg
    return [list $xe $yg]
}

# vias from Metal3 to Metal4 over a whole bar
proc bar_via3 {name which} {
    lassign [at $name $which] x1 y x2
    set h [at $name h]
    via_array via3 [expr {$x1 - 0.1}] [expr {$y - $h / 2.0 + 0.1}] [expr {$x2 + 0.1}] [expr {$y + $h / 2.0 - 0.1}]
}
proc bar_box {name which} {
    lassign [at $name $which] x1 y x2
    set h [at $name h]
    return [list [expr {$x1 - 0.15}] [expr {$y - $h / 2.0}] [expr {$x2 + 0.15}] [expr {$y + $h / 2.0}]]
}

# via array inside a box, kept 0.1 um from its edges
proc via_box {kind x1 y1 x2 y2} {
    via_array $kind [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# C_C array, top plates on rfin (TopMetal1), bottom plates on gcs (Metal5)
set cc_box [expr {$cc_side + 1.2}]
set cc_pitch [expr {$cc_box + 2.0}]
set cc_top [expr {$height - 6}]
for {set k 0} {$k < $cc_count} {incr k} {
    set column [expr {$k % 4}]
    set row [expr {$k / 4}]
    device cc$k cap_cmim [expr {2 + $column * $cc_pitch}] [expr {$cc_top - $cc_box - $row * $cc_pitch}] \
        w $cc_side l $cc_side
}
for {set k 0} {$k < $cc_count} {incr k} {
    lassign [at cc$k C1] xc yc
    if {$k % 4 != 3} {
        wire metal6 3 $xc $yc [expr {$xc + $cc_pitch}] $yc
        wire metal5 2 $xc $yc [expr {$xc + $cc_pitch}] $yc
    }
    if {$k < 4} {
        wire metal6 3 $xc $yc $xc [expr {$yc - $cc_pitch}]
        wire metal5 2 $xc $yc $xc [expr {$yc - $cc_pitch}]
    }
}
lassign [at cc0 C1] xc yc
wire metal6 3 0 $yc $xc $yc
pin rfin metal6 1.5 $yc
set cc_right [expr {2 + 4 * $cc_pitch - 2.0}]

# CS row under the VSS rail, cascode row below it. The units have no rings of
# their own and sit 0.21 um apart, the Activ space, inside one kit guard ring
# around both rows. The cascode row repeats the replica and dummy units.
set row_top [expr {$height - 6}]
set row_gap 2.6
set y_cs [expr {$row_top - $cs_height}]
set y_ca [expr {$y_cs - $row_gap - $cs_height}]
set x_row [expr {$cc_right + 8.36}]
set x $x_row
set k 0
foreach kind $unit_order {
    lappend units($kind) $k
    set unit_x($k) $x
    device cs$k sg13_lv_nmos $x $y_cs w $cs_finger l 0.13 nf 2 guard 0 conn_gates 1
    if {$kind ne "A"} {
        device ca$k sg13_lv_nmos $x $y_ca w $cs_finger l 0.13 nf 2 guard 0 conn_gates 1
    }
    set x [expr {[lindex [at cs$k box] 2] + 0.21}]
    incr k
}
set last_unit [expr {$k - 1}]
set x_end [expr {$x - 0.21}]
set ring [list [expr {$x_row - 0.36}] [expr {$y_ca - 0.22}] [expr {$x_end + 0.36}] [expr {$y_cs + $cs_height + 0.22}]]
box {*}$ring
sg13g2::subconn_guard_draw

# x of a unit's left edge plus an offset
proc ux {k dx} { return [expr {$::unit_x($k) + $dx}] }

# runs of neighbouring A units, as first and last index
set runs {}
set first -1
foreach k [concat [lsort -integer $units(A)] 1000] {
    if {$first < 0} {
        set first $k
    } elseif {$k != $previous + 1} {
        lappend runs [list $first $previous]
        set first $k
    }
    set previous $k
}
set active [lsort -integer [concat $units(A) $units(B)]]

# M_CAS as one device for each A run, centred under its units. Two-finger units
# here would leave every cas column unshared and add about 70 fF of junction on
# cas, the cascode's source node, so only the CS row keeps the unit order.
set run_devices {}
foreach run $runs {
    lassign $run first last
    set nf [expr {2 * ($last - $first + 1)}]
    set x [expr {([ux $first 0] + [ux $last 1.32] - $nf * 0.51 - 0.3) / 2.0}]
    set name car[llength $run_devices]
    device $name sg13_lv_nmos [expr {round(100 * $x) / 100.0}] $y_ca w $cs_finger l 0.13 nf $nf guard 0 conn_gates 1
    lappend run_devices $name
}
set last_a [lindex [lsort -integer $units(A)] end]

# unit columns (outer, middle, outer) and gate bar heights
proc unit_columns {name} { return [columns $name 2] }
proc gate_bars {name} {
    lassign [at $name box] x1 y1 x2 y2
    set yg [lindex [at $name G] 1]
    return [list $yg [expr {$y1 + $y2 - $yg}]]
}
lassign [gate_bars cs0] cs_gate_top cs_gate_bottom
lassign [gate_bars ca0] ca_gate_top ca_gate_bottom

# Metal3 band with Via2 arrays on the listed columns
proc band {x1 y1 x2 y2 columns} {
    rect metal3 $x1 $y1 $x2 $y2
    foreach x $columns {
        via_array via2 $x [expr {$y1 + 0.1}] $x [expr {$y2 - 0.1}]
    }
}
# one via column
proc via_column {kind x y1 y2} { via_array $kind $x [expr {$y1 + 0.1}] $x [expr {$y2 - 0.1}] }

# Bands inside the rows. In the CS row the sources take the outer columns and
# the drains (cas) the middle ones, in the cascode row the drains (outn) take the
# middle columns, so that neither cas nor OUTN runs beside a unit's edge twice.
set cs_outer [list [expr {$y_cs + 6.8}] [expr {$y_cs + 9.8}]]
set cs_middle [list [expr {$y_cs + 3.4}] [expr {$y_cs + 6.4}]]
set ca_outer [list [expr {$y_ca + 5.4}] [expr {$y_ca + 8.4}]]
set ca_middle [list [expr {$y_ca + 2.0}] [expr {$y_ca + 5.0}]]
# The replica cascode's drain band sits at the middle of its column, which
# carries up to 0.53 mA, and its source band above it.
set ca_idac [list [expr {$y_ca + 3.2}] [expr {$y_ca + 6.2}]]
set ca_casr [list [expr {$y_ca + 6.6}] [expr {$y_ca + 9.6}]]

# dummies: gate bar and columns tied to the ring on Metal1
foreach k $units(D) side [list left right] {
    lassign $ring r1 s1 r2 s2
    set xr [expr {$side eq "left" ? $r1 : $r2}]
    foreach row {cs ca} {
        lassign [at $row$k box] x1 y1 x2 y2
        set ym [expr {($y1 + $y2) / 2.0}]
        rect metal1 [expr {min($xr, $x1)}] [expr {$ym - 0.2}] [expr {max($xr, $x2)}] [expr {$ym + 0.2}]
    }
    rect metal1 [ux $k 0.15] [expr {$cs_gate_top - 0.1}] [ux $k 1.17] $s2
    rect metal1 [ux $k 0.15] $s1 [ux $k 1.17] [expr {$ca_gate_bottom + 0.1}]
}

# vss: the CS row's outer columns, and the dummies' middle ones, on one band
lassign $cs_outer b1 b2
set columns {}
for {set k 0} {$k <= $last_unit} {incr k} {
    lassign [unit_columns cs$k] c1 c2 c3
    lappend columns $c1 $c3
    if {$k in $units(D)} { lappend columns $c2 }
}
band [ux 0 0.05] $b1 [ux $last_unit 1.27] $b2 $columns

# cas: the A units' middle columns, in runs between the replica units
lassign $cs_middle b1 b2
foreach run $runs {
    lassign $run first last
    set columns {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend columns [lindex [unit_columns cs$k] 1]
    }
    band [ux $first 0.05] $b1 [ux $last 1.27] $b2 $columns
}

# casr: each replica unit's middle column
set cs_casr [list $b1 $b2]
foreach k $units(B) {
    band [ux $k 0.2] [lindex $cs_casr 0] [ux $k 1.07] $b2 [list [lindex [unit_columns cs$k] 1]]
}

# cascode row: cas on the runs' even columns and outn on their odd ones, casr
# and idac on the replica units' outer and middle columns
foreach run $runs name $run_devices {
    lassign $run first last
    set even {}
    set odd {}
    foreach {c1 c2} [columns $name [expr {2 * ($last - $first + 1)}]] {
        lappend even $c1
        if {$c2 ne ""} { lappend odd $c2 }
    }
    band [ux $first 0.05] [lindex $ca_outer 0] [ux $last 1.27] [lindex $ca_outer 1] $even
    band [ux $first 0.05] [lindex $ca_middle 0] [ux $last 1.27] [lindex $ca_middle 1] $odd
}
foreach k $units(B) {
    lassign [unit_columns ca$k] c1 c2 c3
    band [ux $k 0.05] [lindex $ca_casr 0] [ux $k 1.27] [lindex $ca_casr 1] [list $c1 $c3]
    band [ux $k 0.3] [lindex $ca_idac 0] [ux $k 1.25] [lindex $ca_idac 1] [list $c2]
}

# Metal4 between the rows: cas from each A unit into its cascode and casr from
# each replica unit into its own. A line carries one unit's current, under
# 0.55 mA at ff, 85 C, 1.32 V and code 15.
lassign $cs_middle t1 t2
lassign $ca_outer b1 b2
foreach k $units(A) {
    rect metal4 [ux $k 0.25] $b1 [ux $k 1.07] $t2
    via_box via3 [ux $k 0.25] $t1 [ux $k 1.07] $t2
    via_box via3 [ux $k 0.25] $b1 [ux $k 1.07] $b2
    via_box via4 [ux $k 0.25] [expr {$y_cs + 1.0}] [ux $k 1.07] [expr {$y_cs + 2.0}]
}
# the A runs' cas lines joined on Metal5 across the replica units
rect metal5 [ux [lindex $units(A) 0] 0.25] [expr {$y_cs + 1.0}] [ux $last_a 1.07] [expr {$y_cs + 2.0}]
lassign $ca_casr b1 b2
foreach k $units(B) {
    rect metal4 [ux $k -0.1] $b1 [ux $k 0.53] $t2
    via_column via3 [ux $k 0.375] [lindex $cs_casr 0] $t2
    via_column via3 [ux $k 0.3] $b1 $b2
}

# OUTN: each run's drain band up through Via3, Via4 and two rows of TopVia1 to a
# 4 um TopMetal1 strip, which carries up to 7 mA to a Metal5 pin at the right edge
lassign $ca_middle b1 b2
set y_outn [expr {($b1 + $b2) / 2.0}]
foreach run $runs {
    lassign $run first last
    rect metal4 [ux $first 0.1] $b1 [ux $last 1.3] $b2
    rect metal5 [ux $first 0.1] [expr {$y_outn - 1.9}] [ux $last 1.3] [expr {$y_outn + 1.9}]
    via_box via3 [ux $first 0.1] $b1 [ux $last 1.3] $b2
    via_box via4 [ux $first 0.1] $b1 [ux $last 1.3] $b2
    via_array via5 [ux $first 0.7] [expr {$y_outn - 0.9}] [ux $last 0.7] [expr {$y_outn + 0.9}]
}
rect metal6 [ux [lindex $units(A) 0] -0.5] [expr {$y_outn - 2.0}] $width [expr {$y_outn + 2.0}]
rect metal6 [expr {$width - 8.0}] [expr {$y_outn - 2.6}] $width [expr {$y_outn + 2.6}]
rect metal5 [expr {$width - 8.0}] [expr {$y_outn - 4.0}] $width [expr {$y_outn + 4.0}]
via_array via5 [expr {$width - 7.4}] [expr {$y_outn - 2.0}] [expr {$width - 0.6}] [expr {$y_outn + 2.0}]
pin outn metal5 [expr {$width - 1}] $y_outn

# CS gate, top bars: the A units' bars through Via2 onto a Metal3 strip with a
# Metal4 strip over it, from under the C_C sheet to the end of the row. The
# replica's top bars stay off the strip and take their gate from the bottom.
set x_gate_left [expr {$x_row - 2.66}]
set y_gate_high [expr {$y_cs + $cs_height + 0.6}]
foreach run $runs {
    lassign $run first last
    foreach y [list $cs_gate_top $cs_gate_bottom] {
        rect metal2 [ux $first 0.15] [expr {$y - 0.145}] [ux $last 1.17] [expr {$y + 0.145}]
    }
}
foreach k $units(A) {
    via_array via2 [ux $k 0.25] $cs_gate_top [ux $k 1.07] $cs_gate_top
    via_array via2 [ux $k 0.25] $cs_gate_bottom [ux $k 1.07] $cs_gate_bottom
}
foreach layer {metal3 metal4} {
    rect $layer $x_gate_left [expr {$cs_gate_top - 0.145}] [ux $last_unit 1.27] $y_gate_high
}
via_box via3 $x_gate_left [expr {$cs_gate_top - 0.145}] [ux $last_unit 1.27] $y_gate_high

# CS gate, bottom bars: a Metal3 strip over each A run, the runs joined by a
# narrow Metal3 band under the replica units' bars and taken into the sheet
set y_gate_low [expr {$y_cs - 1.4}]
rect metal3 $x_gate_left $y_gate_low [ux $last_a 1.27] [expr {$y_cs - 0.8}]
rect metal3 $x_gate_left $y_gate_low [ux 0 0.05] [expr {$cs_gate_bottom + 0.3}]
foreach run $runs {
    lassign $run first last
    rect metal3 [ux $first 0.05] $y_gate_low [ux $last 1.27] [expr {$cs_gate_bottom + 0.3}]
}

# both strips' left ends joined under the sheet by a Metal3 and Metal4 block
foreach layer {metal3 metal4} {
    rect $layer $x_gate_left [expr {$y_cs - 0.8}] [expr {$x_row - 0.7}] $y_gate_high
}
foreach kind {via3 via4} {
    via_box $kind $x_gate_left [expr {$y_cs - 0.8}] [expr {$x_row - 0.7}] $y_gate_high
}

# gcs sheet on Metal5 from the C_C plates to the block
rect metal5 [expr {$cc_right - 4.2}] [expr {$y_cs - 1.1}] [expr {$x_row - 0.6}] $y_gate_high

# replica gate, bottom bars: Via2 onto a Metal3 pad, Via3 onto an idac line,
# which runs down into the replica cascode's middle column. The line is 0.62 um
# wide, for up to 0.53 mA, and keeps 0.24 um, the space beside a Metal4 line wider
# than 0.39 um, from the unit's casr line and from the next run's OUTN band.
lassign $ca_idac b1 b2
foreach k $units(B) {
    rect metal3 [ux $k 0.15] [expr {$y_cs - 0.5}] [ux $k 1.17] [expr {$cs_gate_bottom + 0.3}]
    via_array via2 [ux $k 0.25] $cs_gate_bottom [ux $k 1.07] $cs_gate_bottom
    rect metal4 [ux $k 0.77] $b1 [ux $k 1.39] [expr {$cs_gate_bottom + 0.3}]
    via_column via3 [ux $k 0.96] [expr {$y_cs - 0.5}] [expr {$cs_gate_bottom + 0.3}]
    via_column via3 [ux $k 1.0] $b1 $b2
}

# idac bus on Metal5 between the rows, tapping the three idac lines
set y_idac_bus [expr {$y_cs - 2.5}]
set idac_x [expr {$x_row - 2.0}]
set last_b [lindex [lsort -integer $units(B)] end]
rect metal5 [expr {$idac_x - 1.0}] [expr {$y_idac_bus - 1.0}] [ux $last_b 1.4] [expr {$y_idac_bus + 0.8}]
foreach k $units(B) {
    via_box via4 [ux $k 0.77] [expr {$y_idac_bus - 1.0}] [ux $k 1.39] [expr {$y_idac_bus + 0.8}]
}

# vss: Via3, Via4 and TopVia1 along the whole outer band up to a TopMetal1 plane,
# which joins the VSS rail and the vss_return strap
lassign $cs_outer b1 b2
set v1 [expr {$b1 - 0.1}]
set v2 [expr {$b2 + 0.1}]
foreach layer {metal4 metal5} kind {via3 via4} {
    rect $layer [ux 0 0.05] $v1 [ux $last_unit 1.27] $v2
    via_box $kind [ux 0 0.05] $v1 [ux $last_unit 1.27] $v2
}
via_array via5 [ux 0 0.6] [expr {($v1 + $v2) / 2.0 - 0.9}] [ux $last_unit 0.7] [expr {($v1 + $v2) / 2.0 + 0.9}]
set y_rail [expr {$height - 2}]
rect metal6 $x_row [expr {$v1 - 0.3}] $x_end [expr {$y_rail + 1.8}]
set x_return [expr {$x_row - 0.5}]
via_array via4 [expr {$x_return + 0.5}] [expr {$y_rail - 1.5}] [expr {$x_end - 0.5}] [expr {$y_rail + 1.5}]
rect metal5 $x_return [expr {$y_rail - 1.8}] $x_end [expr {$y_rail + 1.8}]
via_array via5 [expr {$x_return + 0.8}] $y_rail [expr {$x_end - 0.8}] $y_rail
rect metal6 $x_return [expr {$y_rail - 1.8}] $width [expr {$y_rail + 1.8}]
pin vss_return metal6 [expr {$width - 1}] $y_rail

# cascode gates: both bars of every active unit on Metal2 and Metal3 strips,
# joined past both ends of the row over the dummies
set y_vcas_high [expr {$ca_gate_top + 0.8}]
set y_vcas_low [expr {$y_ca - 1.6}]
foreach y [list $ca_gate_top $ca_gate_bottom] {
    rect metal2 [ux [lindex $active 0] 0.15] [expr {$y - 0.145}] [ux [lindex $active end] 1.17] [expr {$y + 0.145}]
    foreach k $units(B) {
        via_array via2 [ux $k 0.25] $y [ux $k 1.07] $y
    }
    foreach name $run_devices {
        set xs [columns $name [expr {round(([lindex [at $name box] 2] - [lindex [at $name box] 0] - 0.3) / 0.51)}]]
        via_array via2 [expr {[lindex $xs 0] + 0.1}] $y [expr {[lindex $xs end] - 0.1}] $y
    }
}
rect metal3 [ux 0 0.05] [expr {$ca_gate_top - 0.145}] [ux $last_unit 1.27] $y_vcas_high
rect metal3 [ux 0 0.05] $y_vcas_low [ux $last_unit 1.27] [expr {$ca_gate_bottom + 0.3}]
foreach k $units(D) {
    foreach layer {metal3 metal4} {
        rect $layer [ux $k 0.05] $y_vcas_low [ux $k 1.27] $y_vcas_high
    }
    via_box via3 [ux $k 0.05] [expr {$ca_gate_top - 0.145}] [ux $k 1.27] $y_vcas_high
}
# under the row, vcas climbs to TopMetal1 along the whole row
foreach layer {metal4 metal5} kind {via3 via4} {
    rect $layer [ux 0 0.05] $y_vcas_low [ux $last_unit 1.27] [expr {$ca_gate_bottom + 0.3}]
    via_box $kind [ux 0 0.05] $y_vcas_low [ux $last_unit 1.27] [expr {$ca_gate_bottom + 0.3}]
}

# R_G between the C_C array and the rows, gcs at its top end in the sheet
set rg_x [expr {$cc_right + 2.5}]
device rg rppd $rg_x [expr {$height - 6 - 40}] w 1 l 38 bar 0
ring_up rg
lassign [at rg R1] x y
stack 2 5 $x $y

# idac down beside the rows on 2 um of Metal4, R_G's bottom end onto it, then
# along its own channel under the C_C array to the left edge
set idac_y 81.1
rect metal4 [expr {$idac_x - 1.0}] [expr {$idac_y - 0.9}] [expr {$idac_x + 1.0}] [expr {$y_idac_bus + 0.8}]
via_box via4 [expr {$idac_x - 1.0}] [expr {$y_idac_bus - 1.0}] [expr {$idac_x + 1.0}] [expr {$y_idac_bus + 0.8}]
lassign [at rg R2] x y
stack 2 4 $x $y
wire metal4 0.4 $x $y $idac_x $y
rect metal4 0 [expr {$idac_y - 0.9}] [expr {$idac_x + 1.0}] [expr {$idac_y + 0.9}]
pin idac metal4 0.3 $idac_y

# C_VC right under the cascode row, top plates on vcas
set x_cvc [expr {$x_row + 1.7}]
set y_unit [expr {$y_ca - 2.3}]
for {set k 1} {$k <= $cvc_count} {incr k} {
    set y_unit [expr {$y_unit - $cc_box}]
    device cvc$k cap_cmim $x_cvc $y_unit w $cvc_side l $cvc_side
    set y_unit [expr {$y_unit - 2.0}]
}
lassign [at cvc1 C1] x_plate y_plate_1
lassign [at cvc$cvc_count C1] - y_plate_last
set x_vcas_right $x_end
lassign [at cvc1 box] - - - y_unit_top
rect metal6 [expr {$x_cvc + 0.8}] [expr {$y_unit_top - 0.8}] $x_vcas_right [expr {$y_ca - 0.2}]
via_array via5 [expr {$x_cvc + 1.6}] [expr {$y_ca - 1.0}] [expr {$x_vcas_right - 0.9}] [expr {$y_ca - 1.0}]
rect metal6 [expr {$x_plate - 8}] $y_plate_last [expr {$x_plate + 8}] [expr {$y_ca - 0.2}]

# output capacitor beside C_VC: an NMOS with its gate on outn, channel and ring on vss
# Gate capacitance follows the mixer switches' gates and the drains over process, where a
# MIM (cap corner) moved the OUTN pole the other way.
device cout sg13_lv_nmos [expr {$width - 16}] 100 w 6 l 1 nf 4 guard 1 conn_gates 1 viasrc 80 viadrn 80
# every column is vss, so one Metal3 bar across the middle takes them all
set y_cout [lindex [at cout D0] 1]
set cout_columns [columns cout 4]
foreach x $cout_columns {
    via_array via2 $x [expr {$y_cout - 0.9}] $x [expr {$y_cout + 0.9}]
}
set x1 [expr {[lindex $cout_columns 0] - 0.15}]
set x2 [expr {[lindex $cout_columns end] + 0.15}]
rect metal3 $x1 [expr {$y_cout - 1.1}] $x2 [expr {$y_cout + 1.1}]
via_array via3 $x1 [expr {$y_cout - 0.9}] $x2 [expr {$y_cout + 0.9}]
rect metal4 $x1 [expr {$y_cout - 1.1}] $x2 [expr {$y_cout + 1.1}]
set ::port_at(cout,vss_bar) [list $x1 [expr {$y_cout - 1.1}] $x2 [expr {$y_cout + 1.1}]]
lassign [gate_out cout right 6] x_gate y_gate
wire metal6 1.64 $x_gate $y_gate $x_gate $y_outn

# VSS trunk down the right edge to the loop, Metal4 with Metal5 beside it under OUTN
set trunk_x [expr {$width - 1.5}]
rect metal4 [expr {$trunk_x - 1.5}] 12 [expr {$trunk_x + 1.5}] [expr {$height - 2}]
# The Metal5 part stops short of the edge, clear of the core's OUTN route.
rect metal5 [expr {$trunk_x - 1.5}] 12 [expr {$trunk_x + 0.8}] [expr {$y_outn - 4.6}]
rect metal5 [expr {$trunk_x - 6.4}] 12 [expr {$trunk_x + 0.8}] 99
foreach y [list 13.5 [expr {$y_outn - 6.0}]] {
    via_box via4 [expr {$trunk_x - 1.5}] [expr {$y - 1.0}] [expr {$trunk_x + 0.8}] [expr {$y + 1.0}]
}
lassign [at cout vss_bar] x1 y1 x2 y2
via_array via4 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
rect metal5 $x1 $y1 $trunk_x $y2
lassign [at cout box] b1 c1 b2 c2
set xc [expr {($b1 + $b2) / 2.0}]
rect metal1 [expr {$xc - 0.3}] [expr {$c1 - 1.2}] [expr {$xc + 0.3}] $c1
stack 1 4 $xc [expr {$c1 - 1.0}]
wire metal4 0.6 $xc [expr {$c1 - 1.0}] $xc $y1
for {set k 1} {$k <= $cvc_count} {incr k} {
    lassign [at cvc$k box] x1 y1 x2 y2
    rect metal5 [expr {$x2 - 0.5}] [expr {$y1 + 1.0}] $trunk_x [expr {$y1 + 3.0}]
    via_box via4 [expr {$trunk_x - 1.5}] [expr {$y1 + 1.0}] [expr {$trunk_x + 0.8}] [expr {$y1 + 3.0}]
}

# lower area rows: PMOS mirror on the VDD rail, loop NMOS and their cascodes above
set y_pmos 6
set y_row1 19.5
set y_row2 31

# channel lines on Metal3: C0 between the PMOS row and row 1, C1 above row 2
set c0 {vgn 12.3 1.0 vbpcs 13.6 1.0 vcas 14.6 0.4 st 15.3 0.4 vss 16.6 1.5}
set c1 {vgn 42.6 1.0 vbpcs 43.9 1.0 vcas 44.9 0.4}
set line_end 142

# PMOS row: mirror pairs interleaved for a common centroid, then MU1 and the start-up pull-up
set x 2
foreach name {mp1a mp2a mp1b mp2b mp2c mp1c mp2d mp1d} {
    pmos $name $x $y_pmos 4 1 8
    set x [expr {[lindex [at $name box] 2] + 1.5}]
}
device ms1 sg13_lv_pmos [expr {$x + 0.5}] $y_pmos w 0.5 l 20 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0
set x [expr {[lindex [at ms1 box] 2] + 2}]
pmos mu1 $x $y_pmos 4 1 2

# one N-well under the whole PMOS row
lassign [at mp1a box] x1 y1 x2 y2
lassign [at mu1 box] u1 v1 u2 v2
rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$u2 + 0.6}] [expr {$y2 + 0.6}]

# row 1: loop pair MN1 and its four copies, with dummies
set x 2
foreach name {dn1 mn2a mn2b mn1 mn2c mn2d dn2} {
    set fingers [expr {[string match dn* $name] ? 1 : 4}]
    nmos $name $x $y_row1 7.5 0.13 $fingers
    set x [expr {[lindex [at $name box] 2] + 1.5}]
}

# row 2: their cascodes
foreach name {mc2a mc2b mc1 mc2c mc2d} below {mn2a mn2b mn1 mn2c mn2d} {
    nmos $name [lindex [at $below box] 0] $y_row2 7.5 0.13 4
}

# loop resistor right beside the loop pair, so that its ends see no shared wiring
set x [expr {[lindex [at dn2 box] 2] + 1.5}]
device rloop rppd $x $y_row1 w 4 l 3.1 bar 0

# vcas bias and start-up to the right of the loop
set x [expr {[lindex [at rloop box] 2] + 6.5}]
nmos mvc $x $y_row1 3 0.13 1
set x [expr {[lindex [at mvc box] 2] + 2}]
for {set k 1} {$k <= 4} {incr k} {
    device rvc$k rppd $x $y_row1 w 1 l 10 bar 0
    set x [expr {[lindex [at rvc$k box] 2] + 1.2}]
}
set x [expr {$x + 1}]
nmos ms2 $x $y_row1 2 1 1
set x [expr {[lindex [at ms2 box] 2] + 4}]
nmos ms3 $x $y_row1 4 0.13 1

# C_P in the caps row
set y_caps 48.5
device cp cap_cmim 2 $y_caps w 30 l 30

# channel lines
foreach {net y w} [concat $c0 $c1] {
    wire metal3 $w 1 $y $line_end $y
    set line_width($y) $w
}
foreach {net y w} $c0 { set c0_y($net) $y }
foreach {net y w} $c1 { set c1_y($net) $y }

# Metal4 drop from a point to a channel line, with Via3 onto the line
proc drop {x y1 y2 {w 0.4}} {
    wire metal4 $w $x $y1 $x $y2
    set h [expr {$::line_width($y2) / 2.0 - 0.1}]
    set d [expr {$w > 0.5 ? $w / 2.0 - 0.25 : 0}]
    via_array via3 [expr {$x - $d}] [expr {$y2 - $h}] [expr {$x + $d}] [expr {$y2 + $h}]
    rect metal4 [expr {$x - max($w / 2.0, 0.35)}] [expr {$y2 - $h - 0.15}] [expr {$x + max($w / 2.0, 0.35)}] [expr {$y2 + $h + 0.15}]
}

# bar of a MOS down or up to a channel line: Via3 along the bar, Metal4 to the line
proc bar_to {name which y_line} {
    lassign [bar_box $name $which] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set h [expr {$y2 - $y1}]
    via_array via3 [expr {$xc - 0.4}] [expr {$y1 + 0.1}] [expr {$xc + 0.4}] [expr {$y2 - 0.1}]
    rect metal4 [expr {$xc - 0.6}] $y1 [expr {$xc + 0.6}] $y2
    drop $xc [expr {($y1 + $y2) / 2.0}] $y_line 1.2
}

# PMOS row: sources down to VDD, drains up to C0, gates joined to vbpcs
foreach name {mp1a mp2a mp1b mp2b mp2c mp1c mp2d mp1d mu1} {
    ring_down $name
    lassign [bar_box $name sbar] x1 y1 x2 y2
    via_array via3 $x1 $y1 $x2 $y2
    rect metal4 $x1 2 $x2 $y2
}
foreach name {mp1a mp1b mp1c mp1d} { bar_to $name dbar $c0_y(vgn) }
foreach name {mp2a mp2b mp2c mp2d} { bar_to $name dbar $c0_y(vbpcs) }
bar_to mu1 dbar $c0_y(vcas)
lassign [at ms1 D] x y
stack 1 4 $x $y
drop $x $y $c0_y(st)
lassign [at ms1 S] x y
stack 1 4 $x $y
wire metal4 0.6 $x $y $x 2
lassign [at mp1a G] xa yg
lassign [at mu1 G] xb yg
wire metal2 0.28 $xa $yg $xb $yg
lassign [at mp1a box] x1 y1 x2 y2
wire metal2 0.28 [expr {$x1 - 0.8}] $yg $xa $yg
stack 2 4 [expr {$x1 - 0.8}] $yg
drop [expr {$x1 - 0.8}] $yg $c0_y(vbpcs)
lassign [at ms1 G] x yg
stack 1 4 $x $yg
set ms1_gate [list $x $yg]

# row 1: loop pair, sources down to C0, drains up into row 2
foreach name {dn1 mn2a mn2b mn1 mn2c mn2d dn2 mvc ms2 ms3 rvc1 rvc2 rvc3 rvc4 rloop} {
    ring_to $name $c0_y(vss)
}
# nr on 2 um of Metal5 from the four copies' sources to the loop resistor
foreach name {mn2a mn2b mn2c mn2d} {
    lassign [bar_box $name sbar] x1 y1 x2 y2
    via_array via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal4 $x1 $y1 $x2 $y2
    via_array via4 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}
lassign [bar_box mn2a sbar] x1 y1 x2 y2
set y_nr [expr {($y1 + $y2) / 2.0}]
lassign [at rloop R1] xr yr
head_vias rloop R1 5
rect metal5 $x1 [expr {$y_nr - 1.0}] [expr {$xr + 1.9}] [expr {$y_nr + 1.0}]
rect metal5 [expr {$xr - 1.9}] [expr {$y_nr - 1.0}] [expr {$xr + 1.9}] [expr {$yr + 0.2}]
foreach name {mn1 dn1 dn2} { bar_to $name sbar $c0_y(vss) }
foreach name {dn1 dn2} {
    lassign [bar_box $name dbar] x1 y1 x2 y2
    lassign [bar_box $name sbar] u1 v1 u2 v2
    via_array via3 $x1 $y1 $x2 $y2
    rect metal4 $x1 $v1 $x2 $y2
    lassign [at $name G] xg yg
}
foreach name {dn1 dn2} {
    lassign [gate_out $name [expr {$name eq "dn1" ? "left" : "right"}] 4] xg yg
    lassign [bar_box $name dbar] u1 v1 u2 v2
    wire metal4 0.4 $xg $yg [expr {$name eq "dn1" ? $u1 : $u2}] $yg
    rect metal4 $u1 $v1 $u2 $yg
}

# loop gates: row 1 bottom gate bars joined on vgn, row 2 top gate bars on vcas
lassign [at mn2a box] x1 y1 x2 y2
set yg_bottom [expr {$y1 + $y2 - [lindex [at mn2a G] 1]}]
lassign [at mn2d box] u1 v1 u2 v2
wire metal2 0.28 [expr {$x1 + 0.4}] $yg_bottom [expr {$u2 - 0.4}] $yg_bottom
set x [expr {$x1 - 0.75}]
wire metal2 0.28 $x $yg_bottom [expr {$x1 + 0.4}] $yg_bottom
stack 2 4 $x $yg_bottom
drop $x $yg_bottom $c0_y(vgn)
lassign [at mc2a G] xa yg
lassign [at mc2d box] u1 v1 u2 v2
wire metal2 0.28 $xa $yg [expr {$u2 + 0.75}] $yg
stack 2 4 [expr {$u2 + 0.75}] $yg
drop [expr {$u2 + 0.75}] $yg $c1_y(vcas)

# loop1 and loop2: row 1 drains into row 2 sources, loop2 pairs joined on Metal5
foreach lower {mn2a mn2b mn1 mn2c mn2d} upper {mc2a mc2b mc1 mc2c mc2d} {
    bar_via3 $lower dbar
    bar_via3 $upper sbar
    lassign [bar_box $lower dbar] x1 y1 x2 y2
    lassign [bar_box $upper sbar] u1 v1 u2 v2
    rect metal4 $x1 $y1 $x2 $v2
}
set y_loop2 [expr {([lindex [bar_box mn2a dbar] 3] + [lindex [bar_box mc2a sbar] 1]) / 2.0}]
foreach name {mn2a mn2b mn2c mn2d} {
    lassign [bar_box $name dbar] x1 y1 x2 y2
    via via4 [expr {($x1 + $x2) / 2.0}] $y_loop2
}
wire metal5 0.6 [lindex [bar_box mn2a dbar] 0] $y_loop2 [lindex [bar_box mn2d dbar] 2] $y_loop2

# row 2 drains up to C1
bar_to mc1 dbar $c1_y(vgn)
foreach name {mc2a mc2b mc2c mc2d} { bar_to $name dbar $c1_y(vbpcs) }

# C0 and C1 joined for vgn, vbpcs and vcas beside row 1
# vgn and vbpcs carry the whole mirror current, about 0.5 mA, so their drops are 1.2 um
set x_join [expr {[lindex [at rloop box] 2] + 1.5}]
foreach net {vgn vbpcs vcas} w {1.2 1.2 0.8} step {1.6 1.4 0} {
    drop $x_join $c0_y($net) $c0_y($net) $w
    drop $x_join $c0_y($net) $c1_y($net) $w
    set x_join [expr {$x_join + $step}]
}

# small devices: bars out past their ends, then down to C0
proc side_drop {name which side y_line {offset 0.9}} {
    lassign [bar_box $name $which] x1 y1 x2 y2
    lassign [at $name box] b1 c1 b2 c2
    set yb [expr {($y1 + $y2) / 2.0}]
    set xe [expr {$side eq "left" ? $b1 - $offset : $b2 + $offset}]
    wire metal3 0.4 [expr {$side eq "left" ? $x2 : $x1}] $yb $xe $yb
    via via3 $xe $yb
    drop $xe $yb $y_line
}
proc gate_drop {name side y_line} {
    lassign [gate_out $name $side 4] xg yg
    drop $xg $yg $y_line
}

# vcas bias: MVC diode into the R_VC string
side_drop mvc dbar left $c0_y(vcas)
gate_drop mvc right $c0_y(vcas)
lassign [bar_box mvc sbar] x1 y1 x2 y2
lassign [at rvc1 R2] xr yr
stack 2 3 $xr $yr
wire metal3 0.4 $x2 [expr {($y1 + $y2) / 2.0}] $xr [expr {($y1 + $y2) / 2.0}]
wire metal3 0.4 $xr [expr {($y1 + $y2) / 2.0}] $xr $yr
foreach {a b end} {rvc1 rvc2 R1 rvc2 rvc3 R2 rvc3 rvc4 R1} {
    lassign [at $a $end] xa ya
    lassign [at $b $end] xb yb
    wire metal2 0.4 $xa $ya $xb $yb
}
lassign [at rvc4 R2] xr yr
stack 2 4 $xr $yr
drop $xr $yr $c0_y(vss)

# start-up: MS2 pulls st down once vcas is up, MS3 pulls vbpcs down while st is high
side_drop ms2 dbar left $c0_y(st)
side_drop ms2 sbar right $c0_y(vss)
lassign [gate_out ms2 right 4] xg yg
wire metal4 0.4 $xg $yg $xg $c1_y(vcas)
via via3 $xg $c1_y(vcas)
side_drop ms3 dbar left $c1_y(vbpcs) 1.6
side_drop ms3 sbar right $c0_y(vss)
gate_drop ms3 left $c0_y(st)

# loop resistor from nr to vss
lassign [at rloop R2] xr yr
head_vias rloop R2 4
rect metal4 [expr {$xr - 1.9}] [expr {$c0_y(vss) - 0.7}] [expr {$xr + 1.9}] $yr
via_array via3 [expr {$xr - 1.7}] [expr {$c0_y(vss) - 0.5}] [expr {$xr + 1.7}] [expr {$c0_y(vss) + 0.5}]

# C_P top plate on vbpcs
lassign [at cp C1] xc yc
stack 3 6 $xc $c1_y(vbpcs)
wire metal6 1.64 $xc $c1_y(vbpcs) $xc $yc

# C_P bottom plate to the VDD rail down the left edge
lassign [at cp box] x1 y1 x2 y2
via via4 [expr {$x1 + 0.8}] [expr {$y1 + 0.8}]
wire metal4 0.4 0.4 [expr {$y1 + 0.8}] [expr {$x1 + 0.8}] [expr {$y1 + 0.8}]
wire metal4 0.4 0.4 [expr {$y1 + 0.8}] 0.4 2

# The loop's return (MN1, R_LOOP and the bias devices, about 1.1 mA at ff, 85 C,
# 1.32 V) runs on to the trunk on 2 um of Metal3 into a Via3 array, with a
# Metal5 strap over the whole line. The strap lands through Via3 and Via4 arrays
# where no other Metal4 crosses the line, and through Via4 on the vss drops.
rect metal3 $line_end [expr {$c0_y(vss) - 0.75}] $width [expr {$c0_y(vss) + 1.0}]
via_box via3 [expr {$trunk_x - 1.5}] [expr {$c0_y(vss) - 0.75}] [expr {$trunk_x + 1.5}] [expr {$c0_y(vss) + 1.0}]
set s1 [expr {$c0_y(vss) - 0.75}]
set s2 [expr {$c0_y(vss) + 0.75}]
rect metal5 5 $s1 $trunk_x $s2
rect metal5 37 $s1 $trunk_x [expr {$s1 + 4.9}]
foreach x {10 22 50 80 100 117 140 160} {
    rect metal4 [expr {$x - 0.9}] $s1 [expr {$x + 0.9}] $s2
    via_box via3 [expr {$x - 0.9}] $s1 [expr {$x + 0.9}] $s2
    via_box via4 [expr {$x - 0.9}] $s1 [expr {$x + 0.9}] $s2
}
foreach name {mn1 dn2} {
    lassign [bar_box $name sbar] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    via_box via4 [expr {$xc - 0.6}] $s1 [expr {$xc + 0.6}] $s2
}
lassign [at rloop R2] xr yr
via_box via4 [expr {$xr - 1.9}] $s1 [expr {$xr + 1.9}] $s2

# vcas from C1 up to the lowest C_VC plate, beside the unit
set x [expr {$x_cvc - 3.0}]
stack 3 6 $x $c1_y(vcas)
lassign [at cvc$cvc_count C1] xc yc
wire metal6 1.64 $x $c1_y(vcas) $xc $c1_y(vcas)

# vbpcs out on C1
wire metal3 0.4 0 $c1_y(vbpcs) 1 $c1_y(vbpcs)
pin vbpcs metal3 0.3 $c1_y(vbpcs)

# Power-down switches. The NMOS sit right of the start-up devices between C0
# and C1, the inverter's PMOS and MOFFL above MS1 in the PMOS row's N-well.
# en and enb run on Metal3 between C0 and row 1, en from the left edge.
set y_en 18.05
set y_enb 18.9
set line_width($y_en) 0.4
set line_width($y_enb) 0.4
set y_switch 19.6
set y_pswitch 8.1
foreach {name w x} {moffn 1 83 moffc 2 86 moffs 0.5 92 moffi 2 95 minvn 0.3 108} {
    small_mos $name sg13_lv_nmos $x $y_switch $w
}
foreach {name w x} {minvp 0.6 114 moffl 2 126} {
    small_mos $name sg13_lv_pmos $x $y_pswitch $w
}

# tie the NMOS rings down to vss on C0 and the PMOS rings to the VDD rail
foreach name {moffn moffc moffs moffi minvn} {
    lassign [at $name box] x1 y1 x2 y2
    set x [expr {$x1 + 0.765 + 0.5}]
    rect metal1 [expr {$x - 0.13}] [expr {$c0_y(vss) - 0.2}] [expr {$x + 0.13}] [expr {$y1 + 0.05}]
    stack 1 3 $x $c0_y(vss)
}
# The PMOS rings climb to Metal4 just under their boxes, because a Metal1 spur
# would cross MS1's gate strip.
foreach name {minvp moffl} {
    lassign [at $name box] x1 y1 x2 y2
    set x [expr {$x1 + 0.765 + 0.5}]
    set y [expr {$y1 - 0.4}]
    rect metal1 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y1 + 0.05}]
    stack 1 4 $x $y
    wire metal4 0.4 $x $y $x 2
}

# run the en and enb lines
rect metal3 0 [expr {$y_en - 0.2}] 127.2 [expr {$y_en + 0.2}]
pin en metal3 0.3 $y_en
wire metal3 0.4 [lindex [at moffn gate_bottom] 0] $y_enb [lindex $ms1_gate 0] $y_enb

# drop the switch drains onto their lines, MOFFI's up to the idac channel
foreach {name net} {moffn vgn moffc vcas moffs st} {
    lassign [at $name drain] x y
    drop $x $y $c0_y($net)
}
lassign [at moffi drain] x y
wire metal4 0.4 $x $y $x $idac_y
lassign [at moffl drain] x y
drop $x $y $c0_y(vbpcs)

# gates of the NMOS switches down to enb, the inverter's down to en
foreach name {moffn moffc moffs moffi} {
    lassign [gate_via $name bottom] x y
    wire metal2 0.2 $x $y $x $y_enb
    via via2 $x $y_enb
}
lassign [gate_via minvn bottom] x y
wire metal2 0.2 $x $y $x $y_en
via via2 $x $y_en

# PMOS gates out to the right on Metal2, then up to en. MOFFL takes its
# bottom pad, because the mirror's gate line runs over its top one.
foreach {name side} {minvp top moffl bottom} {
    lassign [gate_via $name $side] x y
    set x_out [expr {$x + 1.0}]
    wire metal2 0.2 $x $y $x_out $y
    via via2 $x_out $y
    via via3 $x_out $y
    drop $x_out $y $y_en
}

# inverter drains and the MS1 gate onto enb
foreach name {minvn minvp} {
    lassign [at $name drain] x y
    drop $x $y $y_enb
}
lassign $ms1_gate x y
drop $x $y $y_enb
