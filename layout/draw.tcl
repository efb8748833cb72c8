# Drawing procedures for the core

# Every coordinate is in microns. A placed device or block records its ports in
# port_at(NAME,PORT) as {x y}, and its box in port_at(NAME,box) as {x1 y1 x2 y2}.

# place a kit device with its fixed box's lower left at x y
proc device {name type x y args} {
    global port_at
    box $x $y $x $y
    magic::gencell sg13g2::$type $name {*}$args
    set child [instance list celldef $name]
    load $child
    select top cell
    set fixed [property FIXED_BBOX]
    # devices without a guard ring have no fixed box, so take their bounds
    if {$fixed eq ""} {
        set fixed [box values]
    }
    set dx [expr {$x - [lindex $fixed 0]}]
    set dy [expr {$y - [lindex $fixed 1]}]
    record_ports $name $dx $dy
    set port_at($name,box) [list $x $y [expr {[lindex $fixed 2] + $dx}] [expr {[lindex $fixed 3] + $dy}]]
    load $::top_cell
    return $port_at($name,box)
}

# Turn a placed device a quarter turn anticlockwise, keeping the lower left of
# its fixed box where it was, and turn its recorded ports with it
proc turn_left {name} {
    global port_at
    lassign $port_at($name,box) x1 y1 x2 y2
    select cell $name
    lassign [box values] b1 c1 b2 c2
    clockwise 270

    # Magic keeps the lower left of the bounds, which include the labels, so
    # move the turned fixed box back onto x1 y1
    move to [expr {$x1 - ($c2 - $y2)}] [expr {$y1 - ($x1 - $b1)}]
    foreach key [array names port_at $name,*] {
        if {[llength $port_at($key)] != 2} continue
        lassign $port_at($key) x y
        set port_at($key) [list [expr {$x1 + $y2 - $y}] [expr {$y1 - $x1 + $x}]]
    }
    set port_at($name,box) [list $x1 $y1 [expr {$x1 + $y2 - $y1}] [expr {$y1 + $x2 - $x1}]]
    return $port_at($name,box)
}

# place a drawn block with its bounding box's lower left at x y
proc block {name cell x y} {
    global port_at
    load $cell
    select top cell
    set bounds [box values]
    set dx [expr {$x - [lindex $bounds 0]}]
    set dy [expr {$y - [lindex $bounds 1]}]
    record_ports $name $dx $dy
    set port_at($name,box) [list $x $y [expr {[lindex $bounds 2] + $dx}] [expr {[lindex $bounds 3] + $dy}]]
    load $::top_cell
    box $x $y $x $y
    getcell $cell child ll
    identify $name
    return $port_at($name,box)
}

proc at_box {name} { return $::port_at($name,box) }

# read the labelled ports of the cell now loaded, moved by dx dy
proc record_ports {name dx dy} {
    global port_at
    set index [port first]
    while {$index >= 0} {
        set port [port $index name]
        findlabel $port
        set label [box values]
        # a point label's own corner, or the centre of a drawn pin
        lassign $label x1 y1 x2 y2
        if {$x2 - $x1 < 0.01} {
            set x $x1
            set y $y1
        } else {
            set x [expr {($x1 + $x2) / 2.0}]
            set y [expr {($y1 + $y2) / 2.0}]
        }
        set port_at($name,$port) [list [expr {$x + $dx}] [expr {$y + $dy}]]
        set index [port $index next]
    }
}

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# wire of width w along a horizontal or vertical segment, ends covered
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# one via centred on x y, with pads of both metals unless pads is 0
array set via_metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}
    via4 {metal4 metal5} via5 {metal5 metal6}}
array set via_size {via1 0.2 via2 0.2 via3 0.2 via4 0.2 via5 0.62}
array set metal_pad {metal1 0.4 metal2 0.4 metal3 0.4 metal4 0.4 metal5 0.9 metal6 1.7}
proc via {kind x y {pads 1}} {
    if {$pads} {
        foreach metal $::via_metals($kind) {
            set h [expr {$::metal_pad($metal) / 2.0}]
            rect $metal [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        }
    }
    set h [expr {$::via_size($kind) / 2.0}]
    rect $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# vias from metal "from" up to metal "to" at x y
proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y
    }
}

# array of vias of one kind filling a box, for currents above 0.4 mA a via
proc via_array {kind x1 y1 x2 y2} {
    set pitch [expr {$kind eq "via5" ? 1.1 : 0.5}]
    set size $::via_size($kind)
    set nx [expr {max(1, int((abs($x2 - $x1) - $size) / $pitch) + 1)}]
    set ny [expr {max(1, int((abs($y2 - $y1) - $size) / $pitch) + 1)}]
    set x0 [expr {(min($x1, $x2) + max($x1, $x2) - ($nx - 1) * $pitch) / 2.0}]
    set y0 [expr {(min($y1, $y2) + max($y1, $y2) - ($ny - 1) * $pitch) / 2.0}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            via $kind [expr {$x0 + $i * $pitch}] [expr {$y0 + $j * $pitch}] 0
        }
    }
}

# labelled port of the cell being drawn
proc pin {net layer x y} {
    box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
    port make
}

# x of each source and drain column of a MOS, drains on the even ones
proc columns {name nf} {
    if {$nf == 1} {
        return [list [lindex $::port_at($name,D) 0] [lindex $::port_at($name,S) 0]]
    }
    set x0 [lindex $::port_at($name,D0) 0]
    set pitch [expr {[lindex $::port_at($name,S1) 0] - $x0}]
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend result [expr {$x0 + $k * $pitch}]
    }
    return $result
}

# Join the drain columns of a MOS by a Metal3 bar in the upper part of the
# fingers and the source columns by one in the lower part. The generator puts
# Metal2 on every column, so the bars land on it through Via2. Each bar is
# height h, so that it carries 2 mA for every micron.
proc straps {name nf wf {h 0.4}} {
    set xs [columns $name $nf]
    set yc [lindex $::port_at($name,[expr {$nf == 1 ? "D" : "D0"}]) 1]
    set yd [expr {$yc + $wf / 2.0 - 0.15 - $h / 2.0}]
    set ys [expr {$yc - $wf / 2.0 + 0.15 + $h / 2.0}]
    set k 0
    foreach x $xs {
        set y [expr {$k % 2 == 0 ? $yd : $ys}]
        via_array via2 $x [expr {$y - $h / 2.0 + 0.1}] $x [expr {$y + $h / 2.0 - 0.1}]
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

# resistor head: vias from its Metal2 head up to metal "to" along the head
proc head_vias {name end to} {
    lassign [at $name $end] x y
    for {set level 2} {$level < $to} {incr level} {
        rect metal$level [expr {$x - 1.9}] [expr {$y - 0.2}] [expr {$x + 1.9}] [expr {$y + 0.2}]
        via_array via$level [expr {$x - 1.7}] $y [expr {$x + 1.7}] $y
    }
    rect metal$to [expr {$x - 1.9}] [expr {$y - 0.2}] [expr {$x + 1.9}] [expr {$y + 0.2}]
}

# One-finger MOS at l = 0.13 with single vias, gate column at x and box bottom
# at y. The source is tied to the device's own ring, so the ring must reach
# the source's supply. The drain rises to a Metal4 pad at port_at(NAME,drain),
# and the gate pads are widened for Via1 at port_at(NAME,gate_top) and
# port_at(NAME,gate_bottom). The Metal1 and Metal2 offsets are those of the
# trim DAC's inverters, which clear the narrow source and drain.
proc small_mos {name type x y w} {
    set options {}
    if {$type eq "sg13_lv_nmos"} {
        set options {gate_to_polycont 0.32}
    }
    device $name $type [expr {$x - 0.765}] $y \
        w $w l 0.13 nf 1 guard 1 viasrc 0 viadrn 0 viagate 0 {*}$options
    set yd [lindex $::port_at($name,D) 1]
    set offset [expr {[lindex $::port_at($name,G) 1] - $yd}]
    if {$type eq "sg13_lv_nmos"} {
        set offset [expr {$offset - 0.025}]
    }

    # tie the source to the ring
    rect metal1 [expr {$x + 0.125}] [expr {$yd - 0.08}] [expr {$x + 0.76}] [expr {$yd + 0.08}]

    # widen both gate pads
    foreach side {top bottom} sign {1 -1} {
        set yg [expr {$yd + $sign * $offset}]
        rect metal1 [expr {$x - 0.22}] [expr {$yg - 0.105}] [expr {$x + 0.22}] [expr {$yg + 0.105}]
        set ::port_at($name,gate_$side) [list $x $yg]
    }

    # take the drain up to Metal4
    set xd [expr {$x - 0.255}]
    if {$type eq "sg13_lv_nmos"} {
        rect metal1 [expr {$x - 0.5}] [expr {$yd - 0.155}] [expr {$x - 0.125}] [expr {$yd + 0.155}]
    }
    via via1 $xd $yd 0
    rect metal2 [expr {$x - 0.85}] [expr {$yd - 0.1}] [expr {$x - 0.11}] [expr {$yd + 0.1}]
    via via2 $xd $yd 0
    via via3 $xd $yd
    set ::port_at($name,drain) [list $xd $yd]
}

# Via1 and a Metal2 pad on a widened gate pad of small_mos
proc gate_via {name side} {
    lassign $::port_at($name,gate_$side) x y
    via via1 $x $y 0
    rect metal2 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    return [list $x $y]
}
