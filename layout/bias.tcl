# Bias cell layout

load bias -silent
set ::top_cell bias

set width 77.5
set height 60

# rows and the channel between the PMOS row and the lower devices
set y_pair 6.0
set y_cascode 13.0
set y_switch 28.0
set y_pmos 45.4
set y_top_band 47.5
set x_devices 36.0
array set line_y {vpc 44.2 vgn 43.3 vcas 42.4 vbp 41.5 st 40.6 enb 39.7 en 38.8 y2 12.1 nr 5.0}

# draw the rails
rect metal4 0 0 $width 4
rect metal4 0 [expr {$height - 4}] $width $height
pin vss metal4 1 2
pin vdd metal4 1 [expr {$height - 2}]

proc at {name port} { return $::port_at($name,$port) }

# Join the drain columns of a MOS by a Metal3 bar in the upper part of the
# fingers and the source columns by one in the lower part, as straps does. The
# column vias of long devices stop short of the gate bars, so the bars move in
# with them.
proc bars {name nf wf cover} {
    set inset [expr {$cover < 100 ? (1 - $cover / 100.0) * $wf / 2.0 + 0.1 : 0.15}]
    set h 0.4
    set xs [columns $name $nf]
    set yc [lindex [at $name [expr {$nf == 1 ? "D" : "D0"}]] 1]
    set yd [expr {$yc + $wf / 2.0 - $inset - $h / 2.0}]
    set ys [expr {$yc - $wf / 2.0 + $inset + $h / 2.0}]
    set k 0
    foreach x $xs {
        via via2 $x [expr {$k % 2 == 0 ? $yd : $ys}] 0
        incr k
    }
    set left [expr {[lindex $xs 0] - 0.15}]
    set right [expr {[lindex $xs end] + 0.15}]
    rect metal3 $left [expr {$yd - $h / 2.0}] $right [expr {$yd + $h / 2.0}]
    rect metal3 $left [expr {$ys - $h / 2.0}] $right [expr {$ys + $h / 2.0}]
    set ::port_at($name,h) $h
    set ::port_at($name,dbar) [list [lindex $xs 0] $yd [lindex $xs end] $yd]
    set ::port_at($name,sbar) [list [lindex $xs 0] $ys [lindex $xs end] $ys]
}

# MOS with its columns strapped on Metal3
proc mos {name type x y wf l nf args} {
    set cover [expr {$l >= 0.5 ? 80 : 100}]
    device $name $type $x $y w $wf l $l nf $nf guard 1 conn_gates 1 viasrc $cover viadrn $cover {*}$args
    bars $name $nf $wf $cover
}

# Small one-finger NMOS without bars. The short drain via keeps the Metal2
# column clear of a gate line on the top bar, the drain rises to Metal4 at the
# middle of its column, and the source is left for a tie to the ring.
proc small_nmos {name x y wf l} {
    device $name sg13_lv_nmos $x $y w $wf l $l nf 1 guard 1 conn_gates 1 viasrc 0 viadrn 60
    lassign [at $name D] xd yd
    stack 2 4 $xd $yd
}

proc bar_box {name which} {
    lassign [at $name $which] x1 y x2
    set h [at $name h]
    return [list [expr {$x1 - 0.15}] [expr {$y - $h / 2.0}] [expr {$x2 + 0.15}] [expr {$y + $h / 2.0}]]
}

# Metal4 from x y to the Metal3 line of a net, with Via3 onto the line. The
# line itself is drawn at the end over every x that reached it.
proc drop {x y net} {
    set yl $::line_y($net)
    wire metal4 0.4 $x $y $x $yl
    via via3 $x $yl
    lappend ::line_x($net) $x
}

# Via3 on a bar at x, then Metal4 to the line of a net
proc bar_drop {name which x net} {
    lassign [at $name $which] x1 y x2
    via via3 $x $y
    drop $x $y $net
}

# gate bar out past one end on Metal2, up to Metal4
proc gate_out {name side {bar top}} {
    lassign [at $name box] x1 y1 x2 y2
    lassign [at $name G] xg yg
    if {$bar eq "bottom"} {
        set yg [expr {$y1 + $y2 - $yg}]
    }
    set xe [expr {$side eq "left" ? $x1 - 0.8 : $x2 + 0.8}]
    wire metal2 0.28 $xg $yg $xe $yg
    stack 2 4 $xe $yg
    return [list $xe $yg]
}

# tie the source column of a one-finger NMOS to the right side of its ring
proc source_to_ring {name} {
    lassign [at $name S] x y
    lassign [at $name box] x1 y1 x2 y2
    rect metal1 $x [expr {$y - 0.2}] [expr {$x2 - 0.05}] [expr {$y + 0.2}]
}

# ring spur on Metal1 from the box edge to y, up to Metal4 there
proc ring_spur {name x y} {
    lassign [at $name box] x1 y1 x2 y2
    if {$y < $y1} {
        rect metal1 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y1 + 0.08}]
    } else {
        rect metal1 [expr {$x - 0.3}] [expr {$y2 - 0.08}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    }
    stack 1 4 $x $y
}

# net name on a metal, for probes and node sets
proc tag {net layer x y} {
    box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
}

# Place the pair row. B is MN1, C its copy MN3, A the four MN2 units and D a
# dummy. The rings abut, so the row is one tap at every unit edge.
set pair_order {D A A B C A A D}
set pair_names {dn1 mn2a mn2b mn1 mn3 mn2c mn2d dn2}
set pair_pitch 3.4
set x $x_devices
foreach name $pair_names letter $pair_order {
    if {$letter eq "D"} {
        device $name sg13_lv_nmos $x $y_pair w 4 l 2 nf 1 guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0
    } else {
        mos $name sg13_lv_nmos $x $y_pair 4 2 1
    }
    set x [expr {$x + $pair_pitch}]
}
set pair_right [expr {$x_devices + 8 * $pair_pitch}]

# tie the dummies off: both columns and the gate to the ring
foreach name {dn1 dn2} {
    lassign [at $name box] x1 y1 x2 y2
    set ym [expr {($y1 + $y2) / 2.0}]
    rect metal1 $x1 [expr {$ym - 0.2}] $x2 [expr {$ym + 0.2}]
    lassign [at $name G] xg yg
    rect metal1 [expr {$xg - 0.5}] [expr {$yg - 0.1}] [expr {$xg + 0.5}] $y2
}

# pair rings down to the rail
ring_spur dn1 [expr {$x_devices + 1.7}] 2
ring_spur dn2 [expr {$pair_right - 1.7}] 2

# MN1 and MN3 sources to their rings and straight down to the rail, MN2
# sources down to nr. Through the ring alone MN1's source sat on Metal1 above
# the foot of R1, which raised I_U by 0.8% on the RC extraction.
foreach name {mn1 mn3} {
    source_to_ring $name
    lassign [at $name S] xs
    lassign [at $name sbar] x1 ys
    via via3 $xs $ys
    wire metal4 0.4 $xs $ys $xs 2
}
foreach name {mn2a mn2b mn2c mn2d} {
    lassign [at $name S] xs
    bar_drop $name sbar $xs nr
}

# pair gates on the bottom bars, vgn rising left of the row
lassign [at mn2a box] x1 y1 x2 y2
set y_gate [expr {$y1 + $y2 - [lindex [at mn2a G] 1]}]
set x_vgn [expr {$x_devices - 2.0}]
wire metal2 0.28 $x_vgn $y_gate [lindex [at mn2d G] 0] $y_gate
stack 2 4 $x_vgn $y_gate
drop $x_vgn $y_gate vgn

# Place the cascode row. MC1 and MC3 stand over MN1 and MN3 so that their
# sources meet the drains on one Metal4 strap each.
small_nmos ms2 $x_devices $y_cascode 2 1
small_nmos ms3 [expr {$x_devices + 3.4}] $y_cascode 1 0.5
mos mc2 sg13_lv_nmos 44.0 $y_cascode 8 1 1
mos mc1 sg13_lv_nmos 46.4 $y_cascode 8 1 1
mos mc3 sg13_lv_nmos 48.8 $y_cascode 8 1 1
small_nmos mnc 52.2 $y_cascode 2 2.5
foreach name {ms2 ms3 mnc} {
    source_to_ring $name
}

# tie the cascode rings to the pair rings
foreach x {37.2 40.35 45.2 54.0} {
    rect metal1 [expr {$x - 0.3}] [expr {$y_pair + 5.1}] [expr {$x + 0.3}] [expr {$y_cascode + 0.08}]
}

# y1 and y3: pair drains straight up into the cascode sources
foreach lower {mn1 mn3} upper {mc1 mc3} {
    lassign [bar_box $lower dbar] a1 b1 a2 b2
    lassign [bar_box $upper sbar] c1 d1 c2 d2
    set x [expr {(max($a1, $c1) + min($a2, $c2)) / 2.0}]
    via via3 $x [expr {($b1 + $b2) / 2.0}]
    via via3 $x [expr {($d1 + $d2) / 2.0}]
    wire metal4 0.4 $x [expr {($b1 + $b2) / 2.0}] $x [expr {($d1 + $d2) / 2.0}]
}

# y2: the four MN2 drains and MC2's source on one line between the rows
foreach name {mn2a mn2b mn2c mn2d} {
    lassign [at $name D] xd
    bar_drop $name dbar [expr {$xd + 0.5}] y2
}
lassign [bar_box mc2 sbar] x1 y1 x2 y2
bar_drop mc2 sbar [expr {($x1 + $x2) / 2.0}] y2

# cascode drains up to their lines
foreach name {mc2 mc1 mc3} net {vpc vgn vbp} {
    lassign [bar_box $name dbar] x1 y1 x2 y2
    bar_drop $name dbar [expr {($x1 + $x2) / 2.0}] $net
}

# cascode gates on the top bars, out to the left over the start-up devices
lassign [at mc2 G] xa yg
lassign [at mc3 G] xb yg
set x_vcas 43.2
wire metal2 0.28 $x_vcas $yg $xb $yg
stack 2 4 $x_vcas $yg
drop $x_vcas $yg vcas

# MNC as a diode on vcas
lassign [at mnc D] x_mnc y
drop $x_mnc $y vcas
lassign [gate_out mnc right] xg yg
wire metal4 0.4 $xg $yg $x_mnc $yg

# start-up: MS2 pulls st down once vgn is up, MS3 pulls vpc down while st is high
lassign [gate_out ms2 left] xg yg
wire metal4 0.4 $xg $yg $x_vgn $yg
lassign [at ms2 D] x y
drop $x $y st
lassign [at ms3 D] x y
drop $x $y vpc
lassign [gate_out ms3 right] xg yg
drop $xg $yg st

# Place R1 clear of the pair row, nr into its top head and the bottom head to the rail
set x_r1 66.5
device r1 rppd $x_r1 4.8 w 1 l 19.8 bar 0
lassign [at r1 R1] xr yr
head_vias r1 R1 4
set x_nr 65.0
via via3 $x_nr $line_y(nr)
wire metal4 0.4 $x_nr $line_y(nr) $x_nr $yr
rect metal4 [expr {$x_nr - 0.2}] [expr {$yr - 0.2}] [expr {$xr - 1.8}] [expr {$yr + 0.2}]
lappend line_x(nr) $x_nr
lassign [at r1 R2] xr yr
head_vias r1 R2 4
rect metal4 [expr {$xr - 1.9}] 2 [expr {$xr + 1.9}] [expr {$yr + 0.2}]
lassign [at r1 box] x1 y1 x2 y2
rect metal1 [expr {$xr - 0.3}] 3.0 [expr {$xr + 0.3}] [expr {$y1 + 0.08}]
stack 1 4 $xr 3.2

# Place the NMOS switches and the inverter's NMOS above the cascode row
set x 55.6
foreach {name w net gate} {moff3 1 vgn enb moff4 1 vcas enb moff5 0.5 st enb minvn 0.3 enb en} {
    small_mos $name sg13_lv_nmos $x $y_switch $w
    lassign [at $name drain] xd yd
    drop $xd $yd $net
    lassign [gate_via $name top] xg yg
    wire metal2 0.2 $xg $yg $xg $line_y($gate)
    via via2 $xg $line_y($gate)
    lappend line_x($gate) $xg
    # ring down to the pair row's ring
    rect metal1 [expr {$x + 0.37}] [expr {$y_pair + 5.1}] [expr {$x + 0.63}] [expr {$y_switch + 0.05}]
    set x [expr {$x + 2.2}]
}

# Place the mirror row under the VDD rail. The units alternate so that MP1, MP2
# and MP4 share one centroid.
set mirror_names {mp2a mp1a mp4a mp4b mp1b mp2b}
set x $x_devices
foreach name $mirror_names {
    mos $name sg13_lv_pmos $x $y_pmos 8 2 2
    set x [expr {[lindex [at $name box] 2]}]
}
mos mp3 sg13_lv_pmos [expr {$x + 1.0}] [expr {$y_pmos + 4.0}] 4 1 2

# sources and rings up to the rail, drains down to their lines
foreach name [concat $mirror_names mp3] {
    set xs [lindex [columns $name 2] 1]
    lassign [bar_box $name sbar] x1 y1 x2 y2
    via via3 $xs [expr {($y1 + $y2) / 2.0}]
    wire metal4 0.6 $xs [expr {($y1 + $y2) / 2.0}] $xs [expr {$height - 2}]
    lassign [at $name box] x1 y1 x2 y2
    ring_spur $name [expr {$x1 + 1.2}] [expr {$height - 2}]
}
foreach name $mirror_names {
    set net [dict get {mp1 vgn mp2 vpc mp4 vcas} [string range $name 0 2]]
    lassign [at $name box] x1
    bar_drop $name dbar [expr {$x1 + 1.2}] $net
}
lassign [at mp3 box] x1
bar_drop mp3 dbar [expr {$x1 + 1.0}] vbp

# bridge the N-wells of MP3 and the mirror row
lassign [at mp2b box] x1 y1 x2 y2
lassign [at mp3 box] u1 v1 u2 v2
rect nwell [expr {$x2 - 0.5}] [expr {$v1 - 0.46}] [expr {$u1 + 0.5}] [expr {$v2 + 0.46}]

# mirror gates joined on the top bars, down to vpc at the left end
lassign [at mp2a G] xa yg
lassign [at mp2b G] xb yg
set x_vpc [expr {$x_devices - 0.8}]
wire metal2 0.28 $x_vpc $yg $xb $yg
stack 2 4 $x_vpc $yg
drop $x_vpc $yg vpc

# MP3 as the vbp diode, vbp out to the right edge in the upper half
lassign [gate_out mp3 right] xg yg
drop $xg $yg vbp
rect metal4 $xg [expr {$line_y(vbp) - 0.2}] $width [expr {$line_y(vbp) + 0.2}]
pin vbp metal4 [expr {$width - 0.5}] $line_y(vbp)

# Place the start-up pull-up between the PMOS switches in the top left band.
# Their rings are the only N-well taps of MS1, one at each end, so that no part of
# its 20 um channel is more than 20 um from a tap.
set x_ms1 4.7
device ms1 sg13_lv_pmos $x_ms1 $y_top_band w 0.5 l 20 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0
lassign [at ms1 box] x1 y1 x2 y2
rect nwell 1.5 [expr {$y1 - 0.6}] 28.3 [expr {$y2 + 0.6}]
lassign [at ms1 S] xs ys
stack 1 4 $xs $ys
wire metal4 0.6 $xs $ys $xs [expr {$height - 2}]
lassign [at ms1 D] xd yd
stack 1 4 $xd $yd
drop $xd $yd st
lassign [at ms1 G] xg yg
stack 1 4 $xg $yg
drop $xg $yg enb

foreach {name x w net} {moff1 2.2 1 vpc minvp 28.8 0.6 enb moff2 31.2 1 vbp} {
    small_mos $name sg13_lv_pmos $x $y_top_band $w
    lassign [at $name drain] xd yd
    drop $xd $yd $net
    lassign [gate_via $name bottom] xg yg
    wire metal2 0.2 $xg $yg $xg $line_y(en)
    via via2 $xg $line_y(en)
    lappend line_x(en) $xg
    lassign [at $name box] x1 y1 x2 y2
    rect metal1 [expr {$x + 0.37}] [expr {$y2 - 0.05}] [expr {$x + 0.63}] [expr {$height - 1.8}]
    stack 1 4 [expr {$x + 0.5}] [expr {$height - 2}]
}

# Place C1 in the lower left and C2 right of the switches, over nothing else
device c1 cap_cmim 1.0 5.0 w 30 l 30
device c2 cap_cmim 64.6 27.4 w 10 l 10

# top plates up to their lines on TopMetal1, bottom plates up to the VDD rail on Metal5
foreach name {c1 c2} net {vbp vpc} {
    lassign [at $name C1] xc yc
    wire metal6 1.64 $xc $yc $xc $line_y($net)
    stack 3 6 $xc $line_y($net)
    lappend line_x($net) $xc
    lassign [at $name box] x1 y1 x2 y2
    set xp [expr {$name eq "c1" ? $x1 + 0.8 : $x2 - 0.8}]
    wire metal5 1.0 $xp [expr {$y2 - 1.0}] $xp [expr {$height - 2}]
    via_array via4 [expr {$xp - 0.3}] [expr {$height - 3.6}] [expr {$xp + 0.3}] [expr {$height - 2.2}]
}

# draw the channel lines, en from the left edge
lappend line_x(en) 0.2
foreach net [array names line_x] {
    set xs [lsort -real $line_x($net)]
    wire metal3 0.4 [lindex $xs 0] $line_y($net) [lindex $xs end] $line_y($net)
}
pin en metal3 0.3 $line_y(en)

# name the loop nets for probes
foreach net {vpc vgn vcas st} {
    tag $net metal3 [expr {[lindex [lsort -real $line_x($net)] end] - 0.1}] $line_y($net)
}

select top cell
puts [format "bias: %.2f um by %.2f um" $width $height]
