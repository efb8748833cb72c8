# CS stage layout

load cs_stage -silent
set ::top_cell cs_stage

# Sizes follow cells/cs_stage.spice. Generator widths are per finger.
set cc_side 29
set cc_count 8
set cvc_side 29
set cvc_count 3
set cs_finger 10
set cs_half 16
set replica_fingers 6
set height [expr {82.5 + 2 * ($cc_side + 1.2) + 2 + 6}]
set width [expr {4 * ($cc_side + 3.2) + 48}]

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

# M_CS row under the VSS rail: dummy, half, replica, half, dummy
set row_top [expr {$height - 6}]
set cs_height [expr {$cs_finger + 1.18}]
set x [expr {$cc_right + 8}]
set y [expr {$row_top - $cs_height}]
nmos dcs1 $x $y $cs_finger 0.13 1
set x [expr {[lindex [at dcs1 box] 2] + 1.5}]
nmos mcs1 $x $y $cs_finger 0.13 $cs_half
set x [expr {[lindex [at mcs1 box] 2] + 3.5}]
nmos mcsr $x $y $cs_finger 0.13 $replica_fingers
set x [expr {[lindex [at mcsr box] 2] + 3.5}]
nmos mcs2 $x $y $cs_finger 0.13 $cs_half
set x [expr {[lindex [at mcs2 box] 2] + 1.5}]
nmos dcs2 $x $y $cs_finger 0.13 1

# cascode row below it, same columns
set y [expr {$y - 2.5 - $cs_height}]
foreach {name fingers} [list dcas1 1 mcas1 $cs_half mcasr $replica_fingers mcas2 $cs_half dcas2 1] above {dcs1 mcs1 mcsr mcs2 dcs2} {
    nmos $name [lindex [at $above box] 0] $y $cs_finger 0.13 $fingers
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

# sources of M_CS, its replica and the dummies straight up to the VSS rail
foreach name {dcs1 mcs1 mcsr mcs2 dcs2} lower {dcas1 mcas1 mcasr mcas2 dcas2} {
    lassign [at $lower box] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    rect metal1 [expr {$xc - 0.3}] $y2 [expr {$xc + 0.3}] [lindex [at $name box] 1]
    bar_via3 $name dbar
    lassign [bar_box $name dbar] x1 y1 x2 y2
    rect metal4 $x1 $y1 $x2 [expr {$height - 2}]
    ring_up $name
}

# M_CS sources also reach TopMetal1 over the rail, so that the CS current returns to the
# VSS pin without a shared Metal4 run (an RC extraction showed the rail's few ohms
# degenerating M_CS and lifting the CG gate's ground by the CS signal current)
set x_return [expr {[lindex [at dcs1 box] 0] - 0.5}]
set y_rail [expr {$height - 2}]
via_array via4 [expr {$x_return + 0.5}] [expr {$y_rail - 1.5}] [expr {[lindex [at dcs2 box] 2] - 0.5}] [expr {$y_rail + 1.5}]
rect metal5 $x_return [expr {$y_rail - 1.8}] [expr {[lindex [at dcs2 box] 2]}] [expr {$y_rail + 1.8}]
via_array via5 [expr {$x_return + 0.8}] $y_rail [expr {[lindex [at dcs2 box] 2] - 0.8}] $y_rail
rect metal6 $x_return [expr {$y_rail - 1.8}] $width [expr {$y_rail + 1.8}]
pin vss_return metal6 [expr {$width - 1}] $y_rail

# dummies tied off: their other bar and gate to vss
foreach name {dcs1 dcs2} {
    bar_via3 $name sbar
    lassign [bar_box $name sbar] x1 y1 x2 y2
    rect metal4 $x1 $y1 $x2 [expr {$height - 2}]
    lassign [gate_out $name [expr {$name eq "dcs1" ? "left" : "right"}] 4] xg yg
    wire metal4 0.4 $xg $yg [expr {$name eq "dcs1" ? $x1 : $x2}] $yg
}
foreach name {dcas1 dcas2} above {dcs1 dcs2} {
    foreach which {dbar sbar} {
        bar_via3 $name $which
    }
    lassign [bar_box $name sbar] x1 y1 x2 y2
    lassign [bar_box $above sbar] u1 v1 u2 v2
    rect metal4 $x1 $y1 $x2 $v2
    lassign [gate_out $name [expr {$name eq "dcas1" ? "left" : "right"}] 4] xg yg
    wire metal4 0.4 $xg $yg [expr {$name eq "dcas1" ? $x1 : $x2}] $yg
}

# cas and casr: each CS half and the replica down into its cascode
foreach upper {mcs1 mcsr mcs2} lower {mcas1 mcasr mcas2} {
    bar_via3 $upper sbar
    bar_via3 $lower dbar
    lassign [bar_box $upper sbar] x1 y1 x2 y2
    lassign [bar_box $lower dbar] u1 v1 u2 v2
    rect metal4 $x1 $v1 $x2 $y2
}

# the two halves' cas nodes joined on Metal5 across the replica
lassign [bar_box mcs1 sbar] x1 y1 x2 y2
lassign [bar_box mcas1 dbar] u1 v1 u2 v2
set y_cas [expr {($y1 + $v2) / 2.0}]
foreach name {mcs1 mcs2} {
    lassign [bar_box $name sbar] x1 y1 x2 y2
    via_array via4 [expr {$x1 + 0.3}] [expr {$y_cas - 0.3}] [expr {$x2 - 0.3}] [expr {$y_cas + 0.3}]
}
rect metal5 [expr {[lindex [bar_box mcs1 sbar] 0] + 0.2}] [expr {$y_cas - 0.4}] [expr {[lindex [bar_box mcs2 sbar] 2] - 0.2}] [expr {$y_cas + 0.4}]

# cascode gates joined on Metal2, then vcas out to the left on Metal4
lassign [at mcas1 G] xa yg
lassign [at mcas2 G] xb yg
wire metal2 0.28 $xa $yg $xb $yg
set vcas_stub [gate_out mcas1 left 4]

# CS gates to gcs on Metal5 along the top gate bars, into the C_C plates
set gcs_left [gate_out mcs1 left 5]
set gcs_right [gate_out mcs2 right 5]
set gcs_y [lindex $gcs_left 1]
wire metal5 0.6 [expr {$cc_right - 1}] $gcs_y [lindex $gcs_right 0] $gcs_y

# replica gate to idac down the gap beside it, into the replica cascode's source bar
lassign [at mcsr box] x1 y1 x2 y2
set idac_x [expr {$x2 + 1.75}]
set idac_gate [gate_out mcsr right 3 bottom]
wire metal3 0.4 [lindex $idac_gate 0] [lindex $idac_gate 1] $idac_x [lindex $idac_gate 1]
lassign [bar_box mcasr sbar] u1 v1 u2 v2
set idac_y [expr {($v1 + $v2) / 2.0}]
wire metal3 0.4 $idac_x [lindex $idac_gate 1] $idac_x $idac_y
rect metal3 $u2 $v1 [expr {$idac_x + 0.2}] $v2
set idac_bottom 81.1
wire metal3 0.4 $idac_x $idac_y $idac_x $idac_bottom

# outn: cascode drains up to Metal5 and out to the right edge
foreach name {mcas1 mcas2} {
    bar_via3 $name sbar
    lassign [bar_box $name sbar] x1 y1 x2 y2
    rect metal4 $x1 $y1 $x2 $y2
    via_array via4 $x1 $y1 $x2 $y2
}
# outn carries up to 8 mA at ff, 85 C and 1.32 V, so its Metal5 is 5 um
lassign [bar_box mcas1 sbar] x1 y1 x2 y2
rect metal5 $x1 [expr {$y1 - 2}] $width $y2
pin outn metal5 [expr {$width - 1}] [expr {($y1 + $y2) / 2.0}]

# R_G between the C_C array and the CS row, gcs at its top end
set rg_x [expr {$cc_right + 2.5}]
device rg rppd $rg_x [expr {$height - 6 - 40}] w 1 l 38 bar 0
ring_up rg
lassign [at rg R1] x y
stack 2 5 $x $y
wire metal5 0.6 $x $y $x $gcs_y
lassign [at rg R2] x y
stack 2 3 $x $y
wire metal3 0.4 $x $y $idac_x $y

# output capacitor beside the cascodes, top plate on outn
device cout cap_cmim [expr {$width - 19}] 80 w 14 l 14
lassign [at cout C1] x y
lassign [bar_box mcas1 sbar] x1 y1 x2 y2
set y_outn [expr {($y1 + $y2) / 2.0}]
wire metal6 1.64 $x $y $x $y_outn
via via5 $x $y_outn

# VSS trunk down the right edge to the loop
set trunk_x [expr {$width - 1.5}]
rect metal4 [expr {$trunk_x - 1}] 12 [expr {$trunk_x + 1}] [expr {$height - 2}]
lassign [at cout C2] x y
wire metal5 1 $x $y [expr {$trunk_x + 0.6}] $y
via_array via4 [expr {$trunk_x - 0.8}] [expr {$y - 0.4}] [expr {$trunk_x + 0.8}] [expr {$y + 0.4}]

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
device rloop rppd $x $y_row1 w 4 l 3 bar 0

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

# caps row: C_P, then the three C_VC units
set y_caps 48.5
device cp cap_cmim 2 $y_caps w 30 l 30
set x [expr {[lindex [at cp box] 2] + 2}]
for {set k 1} {$k <= $cvc_count} {incr k} {
    device cvc$k cap_cmim $x $y_caps w $cvc_side l $cvc_side
    set x [expr {[lindex [at cvc$k box] 2] + 2}]
}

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
    set h [expr {$::line_width($y2) / 2.0 - 0.15}]
    set d [expr {$w > 0.5 ? 0.25 : 0}]
    via_array via3 [expr {$x - $d}] [expr {$y2 - $h}] [expr {$x + $d}] [expr {$y2 + $h}]
    rect metal4 [expr {$x - max($w / 2.0, 0.35)}] [expr {$y2 - $h - 0.15}] [expr {$x + max($w / 2.0, 0.35)}] [expr {$y2 + $h + 0.15}]
}

# bar of a MOS down or up to a channel line: Via3 along the bar, Metal4 to the line
proc bar_to {name which y_line} {
    lassign [bar_box $name $which] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set h [expr {$y2 - $y1}]
    via_array via3 [expr {$xc - 0.3}] [expr {$y1 + 0.1}] [expr {$xc + 0.3}] [expr {$y2 - 0.1}]
    rect metal4 [expr {$xc - 0.4}] $y1 [expr {$xc + 0.4}] $y2
    drop $xc [expr {($y1 + $y2) / 2.0}] $y_line 0.8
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
drop $x $yg $c0_y(vss)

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
set x_join [expr {[lindex [at rloop box] 2] + 1.7}]
foreach net {vgn vbpcs vcas} {
    drop $x_join $c0_y($net) $c0_y($net) 0.8
    drop $x_join $c0_y($net) $c1_y($net) 0.8
    set x_join [expr {$x_join + 1.4}]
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

# caps row: C_P top plate on vbpcs, C_VC top plates on vcas, plates bridged
foreach {name net} {cp vbpcs cvc1 vcas} {
    lassign [at $name C1] xc yc
    stack 3 6 $xc $c1_y($net)
    wire metal6 1.64 $xc $c1_y($net) $xc $yc
}
for {set k 1} {$k < $cvc_count} {incr k} {
    lassign [at cvc$k C1] xa ya
    lassign [at cvc[expr {$k + 1}] C1] xb yb
    wire metal6 3 $xa $ya $xb $yb
    wire metal5 2 $xa $ya $xb $yb
}
lassign [at cvc$cvc_count C2] x y
wire metal5 1 $x $y [expr {$trunk_x + 0.6}] $y
via_array via4 [expr {$trunk_x - 0.8}] [expr {$y - 0.4}] [expr {$trunk_x + 0.8}] [expr {$y + 0.4}]

# C_P bottom plate to the VDD rail down the left edge
lassign [at cp box] x1 y1 x2 y2
via via4 [expr {$x1 + 0.8}] [expr {$y1 + 0.8}]
wire metal4 0.4 0.4 [expr {$y1 + 0.8}] [expr {$x1 + 0.8}] [expr {$y1 + 0.8}]
wire metal4 0.4 0.4 [expr {$y1 + 0.8}] 0.4 2

# vss line to the trunk
wire metal3 0.4 $line_end $c0_y(vss) $trunk_x $c0_y(vss)
via via3 $trunk_x $c0_y(vss)

# vcas from the cascode gates down to C1
lassign $vcas_stub xv yv
wire metal4 0.4 $xv $yv $xv $c1_y(vcas)
wire metal3 0.4 $line_end $c1_y(vcas) $xv $c1_y(vcas)
via via3 $xv $c1_y(vcas)

# idac along its own channel to the left edge, vbpcs out on C1
wire metal3 0.4 0 $idac_bottom $idac_x $idac_bottom
pin idac metal3 0.3 $idac_bottom
wire metal3 0.4 0 $c1_y(vbpcs) 1 $c1_y(vbpcs)
pin vbpcs metal3 0.3 $c1_y(vbpcs)
