# CG stage layout

load cg_stage -silent
set ::top_cell cg_stage

# Take the sizes from cells/cg_stage.spice, with widths per finger
set cg_finger 7.5
set cg_length 0.2
set cg_fingers 40
set sink_finger 3
set sink_length 0.5
set sink_fingers 20
set deg_width 20
set deg_length 13
set degr_length 13
set filter_unit 19
set mirror_finger 4
set mirror_length 1
set ccg_side 30
set csk_side 29
set width 170
set height 111

# Draw the rails, VSS at the bottom and VDD at the top
rect metal4 0 0 $width 4
rect metal4 0 [expr {$height - 4}] $width $height
pin vss metal4 1 2
pin vdd metal4 1 [expr {$height - 2}]

proc at {name port} { return $::port_at($name,$port) }

# Strap the columns with the even ones on the lower bar and the odd ones on
# the upper bar, the reverse of straps. It lets M_CG and M_SK face each other
# with their rfin bars while M_CG keeps rfin on its inner columns.
proc straps_reversed {name nf wf h} {
    set xs [columns $name $nf]
    set yc [lindex [at $name [expr {$nf == 1 ? "D" : "D0"}]] 1]
    set upper [expr {$yc + $wf / 2.0 - 0.15 - $h / 2.0}]
    set lower [expr {$yc - $wf / 2.0 + 0.15 + $h / 2.0}]
    set k 0
    foreach x $xs {
        set y [expr {$k % 2 == 0 ? $lower : $upper}]
        via_array via2 $x [expr {$y - $h / 2.0 + 0.1}] $x [expr {$y + $h / 2.0 - 0.1}]
        incr k
    }
    set left [expr {[lindex $xs 0] - 0.15}]
    set right [expr {[lindex $xs end] + 0.15}]
    rect metal3 $left [expr {$upper - $h / 2.0}] $right [expr {$upper + $h / 2.0}]
    rect metal3 $left [expr {$lower - $h / 2.0}] $right [expr {$lower + $h / 2.0}]
    set ::port_at($name,even) [list $left $lower $right $h]
    set ::port_at($name,odd) [list $left $upper $right $h]
}

proc nmos {name x y wf l nf args} {
    device $name sg13_lv_nmos $x $y w $wf l $l nf $nf guard 1 conn_gates 1 {*}$args
}
# Draw the PMOS with 95% via coverage. At l=1 the full columns end 0.15 um
# from the gate bars, under the Metal2 space.
proc pmos {name x y wf l nf} {
    device $name sg13_lv_pmos $x $y w $wf l $l nf $nf guard 1 conn_gates 1 viasrc 95 viadrn 95
    straps $name $nf $wf [expr {min(3.0, max(0.4, 0.3 * $wf))}]
}

# Bring the top gate bar out past the box on Metal2 and stack up to metal
# "to". The Metal2 stays 0.2 um wide, as wide as the bar, because a wider
# wire along the bar comes too close to the column ends.
proc gate_out {name side to} {
    lassign [at $name box] x1 y1 x2 y2
    lassign [at $name G] xg yg
    set xe [expr {$side eq "left" ? $x1 - 0.8 : $x2 + 0.8}]
    wire metal2 0.2 $xg $yg $xe $yg
    stack 2 $to $xe $yg
    return [list $xe $yg]
}

# Tie a guard ring through a Metal1 spur ending at y, then up to metal "to"
proc ring_spur {name y to} {
    lassign [at $name box] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    if {$y < $y1} {
        rect metal1 [expr {$xc - 0.3}] [expr {$y - 0.2}] [expr {$xc + 0.3}] [expr {$y1 + 0.08}]
    } else {
        rect metal1 [expr {$xc - 0.3}] [expr {$y2 - 0.08}] [expr {$xc + 0.3}] [expr {$y + 0.2}]
    }
    stack 1 $to $xc $y
}

# Take a resistor head from Metal2 up to metal "to" through a row of vias
proc head_up {name port to x1 x2} {
    set y [lindex [at $name $port] 1]
    for {set level 2} {$level < $to} {incr level} {
        set upper metal[expr {$level + 1}]
        rect $upper $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        via_array via$level $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    }
    return $y
}

# Place M_CG at the bottom left with one replica finger at each end, so that the
# replica sees M_CG's centroid, and M_SK above it with the rfin bars facing
set y_cg 6
set replica_gap 1.0
nmos mcgra 2 $y_cg $cg_finger $cg_length 1
# Via1 and Metal2 cover only the bar end of each column ("+" from the bottom,
# "-" from the top), so that the rfin and outp columns do not run side by side
# on Metal2. Full columns put about 55 fF between rfin and outp.
set x [expr {[lindex [at mcgra box] 2] + $replica_gap}]
nmos mcg $x $y_cg $cg_finger $cg_length $cg_fingers viadrn +25 viasrc -25
# 1.6 um bars take three rows of Via2 on every column
straps_reversed mcg $cg_fingers $cg_finger 1.6
set x [expr {[lindex [at mcg box] 2] + $replica_gap}]
nmos mcgrb $x $y_cg $cg_finger $cg_length 1
foreach name {mcgra mcgrb} {
    straps $name 1 $cg_finger 0.8
}
# Grow the bottom gate pads of the replica fingers away from the columns, because
# the generator's pad of a one-finger device is under the Metal2 minimum area
foreach name {mcgra mcgrb} {
    lassign [at $name G] xg yg
    lassign [at $name box] x1 y1 x2 y2
    set yb [expr {$y1 + $y2 - $yg}]
    rect metal2 [expr {$xg - 0.2}] [expr {$yb - 0.445}] [expr {$xg + 0.2}] [expr {$yb - 0.1}]
}

set y_sk [expr {[lindex [at mcg box] 3] + 1.6}]
# Via1 and Metal2 cover 60% of each M_SK column from its bar end, because an inner
# column carries two fingers' current, over half the limit of its 0.26 um Metal1.
nmos msk [lindex [at mcg box] 0] $y_sk $sink_finger $sink_length $sink_fingers viadrn +60 viasrc -60
straps_reversed msk $sink_fingers $sink_finger 0.9
# Keep the short columns on the replica sink. At l=0.5 full columns come
# 0.15 um from its gate bars on Metal2.
nmos mskr [lindex [at mcgrb box] 0] $y_sk $sink_finger $sink_length 1 viadrn +40 viasrc -40
straps_reversed mskr 1 $sink_finger 0.9

# Feed rfin along the whole length of both rfin bars: Metal4 and Metal5 plates
# between the bars with via arrays on each bar, TopMetal1 over them to the left edge.
# An end feed left 2.7 ohm from the pin to M_CG's sources (RC extraction).
lassign [at mcg odd] x1 y_cg_rfin x2 h_cg
lassign [at msk even] u1 y_sk_rfin u2 h_sk
set y_low [expr {$y_cg_rfin - $h_cg / 2.0}]
set y_high [expr {$y_sk_rfin + $h_sk / 2.0}]
via_array via3 [expr {$x1 + 0.05}] $y_low [expr {$x2 - 0.05}] [expr {$y_cg_rfin + $h_cg / 2.0}]
via_array via3 [expr {$u1 + 0.05}] [expr {$y_sk_rfin - $h_sk / 2.0}] [expr {$u2 - 0.05}] $y_high
rect metal4 $x1 $y_low $x2 $y_high
via_array via4 [expr {$x1 + 0.1}] [expr {$y_low + 0.1}] [expr {$x2 - 0.1}] [expr {$y_high - 0.1}]
rect metal5 $x1 $y_low $x2 $y_high
via_array via5 [expr {$x1 + 0.4}] [expr {$y_low + 0.4}] [expr {$x2 - 0.4}] [expr {$y_high - 0.4}]
rect metal6 0 $y_low $x2 $y_high
set y_rfin [expr {($y_low + $y_high) / 2.0}]
pin rfin metal6 1 $y_rfin

# Take outp from M_CG's lower bar up to TopMetal2 along its whole length, then
# to the right edge on 2 um of TopMetal2. The load row is about 190 um away, and
# 1 um of Metal5 there left 22 ohm between M_CG's drains and R_L.
lassign [at mcg even] x1 y_outp x2 h
foreach kind {via3 via4} upper {metal4 metal5} {
    via_array $kind [expr {$x1 + 0.05}] [expr {$y_outp - $h / 2.0}] [expr {$x2 - 0.05}] [expr {$y_outp + $h / 2.0}]
    rect $upper $x1 [expr {$y_outp - $h / 2.0}] $x2 [expr {$y_outp + $h / 2.0}]
}
via_array via5 [expr {$x1 + 0.4}] $y_outp [expr {$x2 - 0.4}] $y_outp
rect metal6 $x1 [expr {$y_outp - 0.95}] $x2 [expr {$y_outp + 0.95}]
rect via6 [expr {$x1 + 0.2}] [expr {$y_outp - 0.95}] [expr {$x2 - 0.2}] [expr {$y_outp + 0.95}]
set outp_low [expr {$y_outp - 1.0}]
set outp_high [expr {$y_outp + 1.0}]
rect metal7 $x1 $outp_low $width $outp_high
pin outp metal7 [expr {$width - 1}] [expr {($outp_low + $outp_high) / 2.0}]

# Join the gates of M_CG and both replica fingers on Metal2
lassign [at mcgra G] xa yg
lassign [at mcgrb G] xb yg
wire metal2 0.2 $xa $yg $xb $yg
lassign [gate_out mcgrb right 3] x_vbcg y_vbcg
lassign $::port_at(mcgrb,dbar) d1 yd d2
rect metal3 [expr {$d1 - 0.15}] [expr {$yd - 0.4}] [expr {$x_vbcg + 0.2}] [expr {$y_vbcg + 0.2}]

# Strap both gate bars of M_CG on Metal3 through a row of Via2, so that the gate
# sees C_CG through a few ohms rather than through the 0.2 um bar (an RC extraction
# gave 39 ohm, which lifted the CG gate at RF and cost the CG path about 1.7 dB
# against the CS path). The lower strap rises to the upper one at both ends of M_CG.
lassign [at mcg box] b1 c1 b2 c2
set y_bottom_gate [expr {$c1 + $c2 - $yg}]
set x_first [lindex [columns mcg $cg_fingers] 0]
set x_last [lindex [columns mcg $cg_fingers] end]
foreach y [list $yg $y_bottom_gate] {
    via_array via2 [expr {$x_first + 0.25}] $y [expr {$x_last - 0.25}] $y
}
foreach name {mcgra mcgrb} {
    lassign [columns $name 1] r_first r_last
    via_array via2 [expr {$r_first + 0.25}] $yg [expr {$r_last - 0.25}] $yg
}
lassign $::port_at(mcgra,dbar) a1 ya a2
rect metal3 [expr {$a1 - 0.15}] [expr {$yg - 0.125}] [expr {$x_vbcg + 0.2}] [expr {$yg + 0.125}]
rect metal3 [expr {$x_first + 0.1}] [expr {$y_bottom_gate - 0.125}] [expr {$x_last - 0.1}] [expr {$y_bottom_gate + 0.125}]
foreach x [list [expr {$x_first - 0.7}] [expr {$x_last + 0.7}]] {
    wire metal3 0.4 $x $y_bottom_gate $x $yg
}
rect metal3 [expr {$x_first - 0.9}] [expr {$y_bottom_gate - 0.125}] [expr {$x_first + 0.2}] [expr {$y_bottom_gate + 0.125}]
rect metal3 [expr {$x_last - 0.2}] [expr {$y_bottom_gate - 0.125}] [expr {$x_last + 0.9}] [expr {$y_bottom_gate + 0.125}]

# Tie the left replica finger's drain to the gate strap
rect metal3 [expr {$a1 - 0.15}] [expr {$ya - 0.4}] [expr {$a2 + 0.15}] [expr {$yg + 0.125}]

# Bring vbsk and the replica's vbcg out of the sink pair's gates
lassign [gate_out msk right 3] x_vbsk y_gate
lassign [gate_out mskr left 3] x_gate_r y_gate

# Join the replica fingers' sources under M_CG on Metal3
set y_rfinr 5
set rfinr_x {}
foreach name {mcgra mcgrb} {
    lassign $::port_at($name,sbar) s1 ys s2
    set xs [expr {($s1 + $s2) / 2.0}]
    wire metal3 0.4 $xs $ys $xs $y_rfinr
    lappend rfinr_x $xs
}
wire metal3 0.4 [lindex $rfinr_x 0] $y_rfinr [lindex $rfinr_x 1] $y_rfinr

# Join the replica source to the replica sink drain on Metal4
lassign $::port_at(mcgrb,sbar) s1 ys s2
lassign [at mskr even] x1 yd x2 h
set x1 [expr {max($x1, $s1)}]
set x2 [expr {min($x2, $s2)}]
via_array via3 $x1 [expr {$ys - 0.4}] $x2 [expr {$ys + 0.4}]
via_array via3 $x1 [expr {$yd - $h / 2.0}] $x2 [expr {$yd + $h / 2.0}]
rect metal4 [expr {$x1 - 0.15}] [expr {$ys - 0.4}] [expr {$x2 + 0.15}] [expr {$yd + $h / 2.0}]

# Tie M_CG's ring to the rail and bridge the other rings to it on Metal1
ring_spur mcg 2 4
lassign [at mcg box] a1 b1 a2 b2
lassign [at mcgra box] c1 d1 c2 d2
rect metal1 $c2 9.7 $a1 10.3
lassign [at mcgrb box] c1 d1 c2 d2
rect metal1 $a2 9.7 $c1 10.3
lassign [at msk box] e1 f1 e2 f2
rect metal1 [expr {$a1 + 8}] $b2 [expr {$a1 + 8.6}] $f1
lassign [at mskr box] e1 f1 e2 f2
rect metal1 [expr {$e1 + 0.6}] $d2 [expr {$e1 + 1.2}] $f1

# Place R_DEGR, R_DEG and R_SKF as two units
set x [expr {[lindex [at mcgrb box] 2] + 2.3}]
device rdegr rppd $x $y_cg w 1 l $degr_length bar 0
set x [expr {[lindex [at rdegr box] 2] + 1.5}]
device rdeg rppd $x $y_cg w $deg_width l $deg_length bar 0
set x [expr {[lindex [at rdeg box] 2] + 1.5}]
foreach name {rskf1 rskf2} {
    device $name rppd $x $y_cg w 1 l $filter_unit bar 0
    set x [expr {[lindex [at $name box] 2] + 1.5}]
}
foreach name {rdegr rdeg rskf1 rskf2} {
    ring_spur $name 2 4
}

# Drop the foot of R_DEGR to the rail
lassign [at rdegr R2] xr yr
stack 2 4 $xr $yr
wire metal4 0.4 $xr $yr $xr 2

# Run sdegr on Metal2 into the top of R_DEGR
lassign [columns mskr 1] xd xs
lassign [at mskr odd] s1 ys s2 h
lassign [at rdegr R1] xr yr
wire metal2 0.3 $xs $ys $xr $ys
wire metal2 0.3 $xr $ys $xr $yr

# Run sdeg into the top of R_DEG: the bar doubled on Metal4 along its length, then
# 2 um of Metal4 over the bias devices for the sink current
lassign [at msk odd] x1 y_sdeg x2 h
lassign [at rdeg box] r1 q1 r2 q2
set head1 [expr {$r1 + 1.1}]
set head2 [expr {$r2 - 1.1}]
via_array via3 [expr {$x1 + 0.05}] [expr {$y_sdeg - $h / 2.0}] [expr {$x2 - 0.05}] [expr {$y_sdeg + $h / 2.0}]
rect metal4 $x1 [expr {$y_sdeg - $h / 2.0}] $x2 [expr {$y_sdeg + $h / 2.0}]
set y_head [head_up rdeg R1 4 $head1 $head2]
rect metal4 [expr {$x2 - 4}] [expr {$y_sdeg - 1.0}] [expr {$head1 + 2}] [expr {$y_sdeg + 1.0}]
rect metal4 $head1 [expr {$y_sdeg - 1.0}] [expr {$head1 + 2}] [expr {$y_head + 0.2}]

# Drop R_DEG's lower head to the rail on Metal4
set y_head [head_up rdeg R2 4 $head1 $head2]
rect metal4 $head1 2 $head2 [expr {$y_head + 0.2}]

# Start the bias lines on Metal4 above the resistors, vbsk below vbcg
set y_line_sk 23.3
set y_line_cg 25.3
wire metal3 0.4 $x_vbsk $y_gate $x_vbsk $y_line_sk
via via3 $x_vbsk $y_line_sk
wire metal3 0.4 $x_gate_r $y_gate $x_gate_r $y_line_cg
via via3 $x_gate_r $y_line_cg

# Wire R_SKF from vbcg to vbsk, the units joined at the bottom
lassign [at rskf1 R1] xa ya
stack 2 4 $xa $ya
wire metal4 0.4 $x_gate_r $y_line_cg $xa $y_line_cg
wire metal4 0.4 $xa $y_line_cg $xa $ya
via via3 $x_vbcg $y_line_cg
lassign [at rskf1 R2] xa yr
lassign [at rskf2 R2] xb yr
wire metal2 0.37 $xa $yr $xb $yr
lassign [at rskf2 R1] xb yb
stack 2 4 $xb $yb
wire metal4 0.4 $xb $y_line_sk $xb $yb

# Place the mirror row for vbcg right of the vbcg riser
set y_pmos 31
set x [expr {$x_vbcg + 2}]
foreach name {mu1 mu2} {
    pmos $name $x $y_pmos $mirror_finger $mirror_length 2
    set x [expr {[lindex [at $name box] 2] + 2}]
}

# Join the mirror gates and take vbp to the left edge in the upper half
lassign [at mu1 G] xa yg
lassign [columns mu2 2] c0 c1 c2
wire metal2 0.2 $xa $yg $c2 $yg
lassign [gate_out mu1 left 4] x_vbp y_vbp
set y_vbp_pin 58
wire metal4 0.4 $x_vbp $y_vbp $x_vbp $y_vbp_pin
rect metal4 0 [expr {$y_vbp_pin - 0.2}] $x_vbp [expr {$y_vbp_pin + 0.2}]
pin vbp metal4 0.5 $y_vbp_pin

# Join the MU drains for vbcg
proc drains {first last} {
    lassign $::port_at($first,dbar) x1 y x2
    lassign $::port_at($last,dbar) u1 y u2
    rect metal3 [expr {$x1 - 0.15}] [expr {$y - 0.6}] [expr {$u2 + 0.15}] [expr {$y + 0.6}]
    return [list $x1 $y $u2]
}
lassign [drains mu1 mu2] x1 y_drain x2
set x_mu [expr {($x1 + $x2) / 2.0}]
stack 3 6 $x_mu $y_drain

# Tie sources and n-well rings to a Metal3 line and a trunk up to VDD
set y_vdd_line 29.5
set x_trunk [expr {[lindex [at mu2 box] 2] + 2}]
foreach name {mu1 mu2} {
    ring_spur $name $y_vdd_line 3
    lassign [columns $name 2] c0 c1 c2
    lassign $::port_at($name,sbar) s1 ys s2
    wire metal3 0.6 $c1 $ys $c1 $y_vdd_line
}
lassign [at mu1 box] x1 y1 x2 y2
wire metal3 0.6 [expr {($x1 + $x2) / 2.0}] $y_vdd_line [expr {$x_trunk + 0.3}] $y_vdd_line
via_array via3 [expr {$x_trunk - 0.4}] [expr {$y_vdd_line - 0.3}] [expr {$x_trunk + 0.4}] [expr {$y_vdd_line + 0.3}]
wire metal4 1 $x_trunk $y_vdd_line $x_trunk [expr {$height - 2}]

# Place the MIM grid of 5 columns. C_SK takes the right two cells of row 1
# and the bottom right corner, C_CG the rest of rows 1 and 2, each unit centred in its cell.
set mim_pitch 33.2
set mim_x0 3
set mim_y0 7.9
proc mim_cell {column row} {
    return [list [expr {$::mim_x0 + $column * $::mim_pitch}] [expr {$::mim_y0 + $row * $::mim_pitch}]]
}
set ccg_cells {{0 1} {1 1} {2 1} {0 2} {1 2} {2 2} {3 2} {4 2}}
set csk_cells {{4 0} {3 1} {4 1}}
set k 1
foreach cell $ccg_cells {
    lassign [mim_cell {*}$cell] x y
    device ccg$k cap_cmim $x $y w $ccg_side l $ccg_side
    set mim_at($cell) ccg$k
    incr k
}
set offset [expr {($ccg_side - $csk_side) / 2.0}]
set k 1
foreach cell $csk_cells {
    lassign [mim_cell {*}$cell] x y
    device csk$k cap_cmim [expr {$x + $offset}] [expr {$y + $offset}] w $csk_side l $csk_side
    set mim_at($cell) csk$k
    incr k
}

# Bridge bottom plates on Metal5 and top plates of one group on TopMetal1
proc group {name} { return [string range $name 0 2] }
foreach cell [array names mim_at] {
    lassign $cell column row
    set name $mim_at($cell)
    lassign [at $name C1] xc yc
    foreach {dc dr} {1 0 0 1} {
        set next [list [expr {$column + $dc}] [expr {$row + $dr}]]
        if {![info exists mim_at($next)]} continue
        lassign [at $mim_at($next) C1] xn yn
        wire metal5 2 $xc $yc $xn $yn
        if {[group $name] eq [group $mim_at($next)]} {
            wire metal6 3 $xc $yc $xn $yn
        }
    }
}

# Tie the bottom plates to the rail under the corner unit
lassign [at csk1 box] x1 y1 x2 y2
set xc [expr {($x1 + $x2) / 2.0}]
rect metal4 [expr {$xc - 4}] 2 [expr {$xc + 4}] [expr {$y1 + 3}]
via_array via4 [expr {$xc - 4}] [expr {$y1 + 1.5}] [expr {$xc + 4}] [expr {$y1 + 2.1}]

# Take vbcg up into C_CG on TopMetal1 from the replica and the MU drains
set y_up [expr {[lindex [mim_cell 0 1] 1] - 2.2}]
wire metal3 0.4 $x_vbcg $y_vbcg $x_vbcg $y_up
stack 3 6 $x_vbcg $y_up
set y_plate [lindex [at ccg1 C1] 1]
wire metal6 1.64 $x_vbcg $y_up $x_vbcg $y_plate

# Stack vbcg to TopMetal1 right at the gate straps as well, through via arrays
# Two Via3, two Via4 and one TopVia1 here left about 10 ohm between the gate and
# C_CG (RC extraction), so the stack is 2 um square.
set x_stack [expr {$x_vbcg + 1.6}]
rect metal3 $x_vbcg [expr {$y_vbcg - 1.0}] [expr {$x_stack + 1.0}] [expr {$y_vbcg + 1.0}]
foreach kind {via3 via4} upper {metal4 metal5} {
    via_array $kind [expr {$x_stack - 0.85}] [expr {$y_vbcg - 0.85}] [expr {$x_stack + 0.85}] [expr {$y_vbcg + 0.85}]
    rect $upper [expr {$x_stack - 1.0}] [expr {$y_vbcg - 1.0}] [expr {$x_stack + 1.0}] [expr {$y_vbcg + 1.0}]
}
via_array via5 [expr {$x_stack - 0.55}] [expr {$y_vbcg - 0.55}] [expr {$x_stack + 0.55}] [expr {$y_vbcg + 0.55}]
rect metal6 [expr {$x_stack - 1.0}] [expr {$y_vbcg - 1.0}] [expr {$x_stack + 1.0}] [expr {$y_vbcg + 1.0}]
wire metal6 1.64 $x_stack $y_vbcg $x_stack $y_up
wire metal6 1.64 $x_vbcg $y_up $x_stack $y_up
wire metal6 1.64 $x_mu $y_drain $x_mu $y_plate

# Take vbsk into the corner C_SK unit on TopMetal1
set x_sk [expr {[lindex [at csk1 box] 0] - 2.3}]
wire metal4 0.4 $x_vbsk $y_line_sk $x_sk $y_line_sk
stack 4 6 $x_sk $y_line_sk
lassign [at csk1 C1] xc yc
wire metal6 1.64 $x_sk $y_line_sk $xc $y_line_sk

# Power-down switches left of the sink pair's bias risers, above M_SK
set x_inverter 14
set y_inverter_n 22.0
small_mos minvn sg13_lv_nmos $x_inverter $y_inverter_n 0.3
small_mos minvp sg13_lv_pmos $x_inverter [expr {$y_inverter_n + 2.95}] 0.6
small_mos moffg sg13_lv_nmos 20.765 22.0 2

# Stand MOFFR upright in the free column left of M_SK, drain at the bottom under
# the RFIN strip, so that only the drain and its via stack touch RFIN. Its gate
# runs 20 um up the column on the two gate rows, left and right of the channel.
device moffr sg13_lv_nmos 0.4 15.3 w 0.15 l 20 nf 1 guard 1 viasrc 0 viadrn 0 viagate 0 gate_to_polycont 0.32
turn_left moffr
lassign [at moffr D] x_hold y_hold

# tie MOFFR's source to the top of its ring
lassign [at moffr S] x y
rect metal1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.52}]

# tie the rings to M_SK's, MOFFR's across to its left side
lassign [at msk box] x_sink y1 x2 y_sink_top
lassign [at moffr box] x1 y1 x2 y2
rect metal1 [expr {$x2 - 0.08}] 16.6 [expr {$x_sink + 0.08}] 17.0
foreach {name y_ring} [list minvn $y_sink_top moffg $y_sink_top] {
    lassign [at $name gate_bottom] x
    lassign [at $name box] b1 c1 b2 c2
    rect metal1 [expr {$x + 0.37}] [expr {$y_ring - 0.08}] [expr {$x + 0.63}] [expr {$c1 + 0.08}]
}

# tie the inverter's PMOS ring to the mirror's VDD line on Metal4
lassign [at minvp box] b1 c1 b2 c2
set x [expr {$x_inverter + 0.5}]
rect metal1 [expr {$x - 0.13}] [expr {$c2 - 0.05}] [expr {$x + 0.13}] [expr {$y_vdd_line + 0.2}]
stack 1 4 $x $y_vdd_line
lassign [at mu1 box] x1 y1 x2 y2
set x_mu1 [expr {($x1 + $x2) / 2.0}]
wire metal4 0.4 $x $y_vdd_line $x_mu1 $y_vdd_line
via via3 $x_mu1 $y_vdd_line

# join the inverter's gates and drains
lassign [gate_via minvn top] x y_low
lassign [gate_via minvp bottom] x y_high
wire metal2 0.2 $x $y_low $x $y_high
lassign [at minvn drain] x_enb y_low
lassign [at minvp drain] x_enb y_high

# en from the left edge into the PMOS's top gate pad
set y_en 28.6
lassign [gate_via minvp top] x y
wire metal2 0.2 $x $y $x $y_en
via via2 $x $y_en
rect metal3 0 [expr {$y_en - 0.2}] $x [expr {$y_en + 0.2}]
pin en metal3 0.3 $y_en

# enb on Metal3 below the inverter, to MOFFR's right gate row and MOFFG's bottom gate
set y_enb 21.2
# The turned G port is MOFFR's left gate row, and the right row is 0.79 um across
# from it, nearer the enb line.
set x_r [expr {[lindex [at moffr G] 0] + 0.79}]
wire metal3 0.2 $x_enb $y_low $x_enb $y_high
wire metal3 0.2 $x_enb $y_enb $x_enb $y_low
lassign [at moffg gate_bottom] x_g y_g
wire metal3 0.4 $x_r $y_enb $x_g $y_enb
rect metal1 [expr {$x_r - 0.105}] [expr {$y_enb - 0.22}] [expr {$x_r + 0.105}] [expr {$y_enb + 0.22}]
via via1 $x_r $y_enb 0
via via2 $x_r $y_enb
gate_via moffg bottom
wire metal2 0.2 $x_g $y_g $x_g $y_enb
via via2 $x_g $y_enb

# MOFFR's drain straight up into the RFIN strip on single vias, MOFFG's onto the vbcg line
rect metal1 [expr {$x_hold - 0.13}] [expr {$y_hold - 0.2}] [expr {$x_hold + 0.13}] [expr {$y_hold + 0.2}]
via via1 $x_hold $y_hold 0
rect metal2 [expr {$x_hold - 0.1}] [expr {$y_hold - 0.37}] [expr {$x_hold + 0.1}] [expr {$y_hold + 0.37}]
via via2 $x_hold $y_hold 0
via via3 $x_hold $y_hold
stack 4 6 $x_hold $y_hold
lassign [at moffg drain] x y
wire metal4 0.4 $x $y $x $y_line_cg
wire metal4 0.4 $x $y_line_cg $x_gate_r $y_line_cg

select top cell
