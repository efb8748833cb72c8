# Test attenuator layout

load test_atten -silent
set ::top_cell test_atten

set width 89
set height 60

proc at {name port} { return $::port_at($name,$port) }

# Draw the rails, VSS at the bottom and VDD at the top. The VSS rail leaves a
# notch for the test_on pin, bridged on Metal3 under it.
set x_test_on 55
set notch_left [expr {$x_test_on - 2.5}]
set notch_right [expr {$x_test_on + 2.5}]
rect metal4 0 0 $notch_left 4
rect metal4 $notch_right 0 $width 4
rect metal3 [expr {$notch_left - 1.2}] 0.5 [expr {$notch_right + 1.2}] 3.5
via_array via3 [expr {$notch_left - 1.1}] 0.6 [expr {$notch_left - 0.2}] 3.4
via_array via3 [expr {$notch_right + 0.2}] 0.6 [expr {$notch_right + 1.1}] 3.4
rect metal4 0 [expr {$height - 4}] $width $height
pin vss metal4 1 2
pin vdd metal4 1 [expr {$height - 2}]

# VSS trunk up the left side to the logic
set x_trunk 3.5
set y_logic_vss 46.5
rect metal4 [expr {$x_trunk - 0.5}] 2 [expr {$x_trunk + 0.5}] [expr {$y_logic_vss + 0.2}]

# Unit row, left to right. RT and RB are the tap divider, IA and IB the
# injection pairs (IA from testin, IB into inject), D a dummy. Every unit is
# the same 1 um by 7.5 um rppd in the same orientation.
set units {d1 rb2 rb1 rt5 rt4 rt3 rt2 rt1 ia1 ib1 ia2 ib2 ia3 ib3 d2}
set x_row 6
set y_row 5
set pitch 3.12
set x $x_row
foreach name $units {
    device $name rppd $x $y_row w 1 l 7.5 bar 0
    set x [expr {$x + $pitch}]
}

# Raise a unit's head from Metal2 to metal "to" on a pad that reaches out past
# the head, away from the body, with 2 by 2 via arrays. An injection branch
# is 4 kohm against the 45 ohm load on rfin, so every ohm in it counts.
proc head_stack {name port to} {
    lassign [at $name $port] x y
    set side [expr {$port eq "R1" ? 1 : -1}]
    set y_near [expr {$y - $side * 0.185}]
    set y_far [expr {$y + $side * 0.9}]
    for {set level 2} {$level <= $to} {incr level} {
        rect metal$level [expr {$x - 0.43}] $y_near [expr {$x + 0.43}] $y_far
    }
    for {set level 2} {$level < $to} {incr level} {
        via_array via$level [expr {$x - 0.35}] [expr {$y_near + $side * 0.1}] [expr {$x + 0.35}] [expr {$y_far - $side * 0.1}]
    }
    return [list $x $y_near $y_far]
}

# Tie every ring to the VSS rail. RB1 and RB2 have their vss end at the
# bottom, so both ends join the rail directly on one Metal2 plate and via
# arrays. Through the rings they sat 13 ohm from the pin, 0.6% of the ratio.
foreach name $units {
    lassign [at $name box] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    rect metal1 [expr {$xc - 0.3}] 1.8 [expr {$xc + 0.3}] [expr {$y1 + 0.08}]
    if {$name in {rb1 rb2}} {
        via via1 $xc 2
    } else {
        stack 1 4 $xc 2
    }
}
lassign [at rb2 R2] x_first y
lassign [at rb1 R2] x_last y
rect metal2 [expr {$x_first - 0.43}] 1.6 [expr {$x_last + 0.43}] [expr {$y + 0.185}]
rect metal3 [expr {$x_first - 0.43}] 1.6 [expr {$x_last + 0.43}] 3.4
via_array via2 [expr {$x_first - 0.35}] 1.7 [expr {$x_last + 0.35}] 3.3
via_array via3 [expr {$x_first - 0.35}] 1.7 [expr {$x_last + 0.35}] 3.3

# dummies: both ends on their own ring, through its top edge
foreach name {d1 d2} {
    lassign [at $name R2] x y
    lassign [at $name box] x1 y1 x2 y2
    rect metal2 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $y2
    via via1 $x $y2
}

# join two heads on Metal2
proc join_heads {first second port} {
    lassign [at $first $port] x1 y
    lassign [at $second $port] x2 y
    wire metal2 0.4 $x1 $y $x2 $y
}
join_heads rb2 rt5 R1
join_heads rt4 rt3 R1
join_heads rt2 rt1 R1
join_heads rt5 rt4 R2
join_heads rt3 rt2 R2
join_heads ia1 ib1 R2
join_heads ia2 ib2 R2
join_heads ia3 ib3 R2

# tap from the tops of RB1, RB2 and RT5 down to the bottom edge on Metal5
lassign [at rb2 R1] x_a y_tap
lassign [at rb1 R1] x_b y_tap
set x_tap [expr {($x_a + $x_b) / 2.0}]
stack 2 5 $x_tap $y_tap
rect metal5 [expr {$x_tap - 0.5}] 0 [expr {$x_tap + 0.5}] $y_tap
pin tap metal5 $x_tap 0.5

# testin from the left edge on Metal5, then on a Metal4 bus above the row
set y_testin_pin 8
set y_testin 18.1
set x_testin_riser 1.5
set x_testin_drop 5.5
rect metal5 0 [expr {$y_testin_pin - 0.5}] [expr {$x_testin_riser + 0.5}] [expr {$y_testin_pin + 0.5}]
rect metal5 [expr {$x_testin_riser - 0.5}] [expr {$y_testin_pin - 0.5}] [expr {$x_testin_riser + 0.5}] [expr {$y_testin + 0.5}]
rect metal5 [expr {$x_testin_riser - 0.5}] [expr {$y_testin - 0.5}] [expr {$x_testin_drop + 0.5}] [expr {$y_testin + 0.5}]
via_array via4 [expr {$x_testin_drop - 0.4}] [expr {$y_testin - 0.4}] [expr {$x_testin_drop + 0.4}] [expr {$y_testin + 0.4}]
pin testin metal5 0.5 $y_testin_pin
foreach name {ia1 ia2 ia3} {
    lassign [head_stack $name R1 4] x y_near y_far
    rect metal4 [expr {$x - 0.43}] $y_far [expr {$x + 0.43}] [expr {$y_testin + 0.5}]
}
rect metal4 [expr {$x_testin_drop - 0.7}] [expr {$y_testin - 0.5}] [expr {$x + 0.43}] [expr {$y_testin + 0.5}]

# RT1 takes testin at its bottom, up the unit on Metal3
lassign [head_stack rt1 R2 3] x y_near y_far
rect metal3 [expr {$x - 0.43}] $y_far [expr {$x + 0.43}] [expr {$y_testin + 0.5}]
via_array via3 [expr {$x - 0.35}] [expr {$y_testin - 0.4}] [expr {$x + 0.35}] [expr {$y_testin + 0.4}]

# inject on a 1.6 um Metal3 bus between the row and the testin bus
set y_inject 16.2
set inject_half 0.8
foreach name {ib1 ib2 ib3} {
    lassign [head_stack $name R1 3] x y_near y_far
    rect metal3 [expr {$x - 0.43}] $y_far [expr {$x + 0.43}] $y_inject
}
lassign [at ib1 R1] x_first

# R_DC in two series halves along the row above the buses, turned, joined at
# their left ends. The upper half's right end is blocked, the lower half's
# right end is tied to its own ring.
set y_rdc 21
set y_rdc_upper 23.5
device rdc1 rppd 1 $y_rdc w 0.5 l 48 bar 0
turn_left rdc1
device rdc2 rppd 1 $y_rdc_upper w 0.5 l 48 bar 0
turn_left rdc2
lassign [at rdc1 R1] x y_low
lassign [at rdc2 R1] x y_high
wire metal2 0.3 $x $y_low $x $y_high
lassign [at rdc1 R2] x y
lassign [at rdc1 box] x1 y1 x2 y2
wire metal2 0.3 $x $y $x2 $y
via via1 $x2 $y

# tie both rings to the VSS trunk
foreach name {rdc1 rdc2} {
    lassign [at $name box] x1 y1 x2 y2
    stack 1 4 $x_trunk $y2
}

# DC block in the top right corner, its top plate spread to both edges for rfin
set x_mim [expr {$width - 1 - 27.2}]
set y_mim 28
device cdc cap_cmim $x_mim $y_mim w 26 l 26
rect metal6 [expr {$x_mim + 0.8}] [expr {$y_mim + 0.8}] $width $height
pin rfin metal6 [expr {$width - 3}] [expr {$height - 3}]


# Injection switch beside the DC block. Every column has Metal3 along its
# whole length: the drains run down into a bar under the switch, and the middle
# source rises to a Metal4 and Metal5 plate that runs into the bottom plate.
set x_sw [expr {$x_mim - 3.3}]
set y_sw $y_mim
device msw sg13_lv_nmos $x_sw $y_sw w 5 l 0.13 nf 2 guard 1 conn_gates 1
lassign [columns msw 2] x_d0 x_s1 x_d2
set yc [lindex [at msw D0] 1]
set y_low [expr {$yc - 2.365}]
set y_high [expr {$yc + 2.365}]
set bar_low [expr {$y_sw - 1.0}]
set bar_high [expr {$y_sw - 0.2}]
set x_sw_centre $x_s1
foreach x [list $x_d0 $x_s1 $x_d2] {
    via_array via2 $x [expr {$yc - 2.2}] $x [expr {$yc + 2.2}]
}
foreach x [list $x_d0 $x_d2] {
    rect metal3 [expr {$x - 0.1}] $bar_low [expr {$x + 0.1}] $y_high
}
rect metal3 [expr {$x_s1 - 0.1}] $y_low [expr {$x_s1 + 0.1}] $y_high
via_array via3 $x_s1 [expr {$yc - 2.2}] $x_s1 [expr {$yc + 2.2}]
rect metal4 [expr {$x_d0 - 0.1}] $y_low [expr {$x_d2 + 0.1}] $y_high
via_array via4 [expr {$x_d0 - 0.1}] [expr {$yc - 2.2}] [expr {$x_d2 + 0.1}] [expr {$yc + 2.2}]
rect metal5 [expr {$x_d0 - 0.45}] [expr {$y_low - 0.2}] [expr {$x_mim + 0.5}] [expr {$y_high + 0.2}]

# R_DC's blocked end into the switch's Metal5 plate
lassign [at rdc2 R2] x_head y_head
stack 2 5 $x_head $y_head
rect metal5 [expr {$x_head - 0.45}] [expr {$y_head - 0.45}] [expr {$x_d0 + 0.45}] [expr {$y_head + 0.45}]
rect metal5 [expr {$x_d0 - 0.45}] [expr {$y_head - 0.45}] [expr {$x_d0 + 0.45}] [expr {$y_low - 0.2}]

# inject bus along the row and up into the drain bar
rect metal3 [expr {$x_sw_centre - $inject_half}] $bar_low [expr {$x_sw_centre + $inject_half}] $bar_high
rect metal3 [expr {$x_sw_centre - $inject_half}] [expr {$y_inject - $inject_half}] [expr {$x_sw_centre + $inject_half}] $bar_high
rect metal3 [expr {$x_first - 0.43}] [expr {$y_inject - $inject_half}] [expr {$x_sw_centre + $inject_half}] [expr {$y_inject + $inject_half}]

# tie the switch's ring straight down to the rail, right of the notch's bridge
lassign [at msw box] x1 y1 x2 y2
set x_body [expr {$x2 + 0.16}]
rect metal1 [expr {$x_body - 0.3}] 1.8 [expr {$x_body + 0.3}] [expr {$y1 + 0.08}]
stack 1 4 $x_body 2

# Logic at the top left: NAND of test_en and en, then the inverter for test_on
set y_n 48
set y_p 51.5
set x_en 8
set x_on 10.4
set x_inv 12.8

# one-finger NMOS with its source free, for the NAND's upper series device
proc series_mos {name x y w} {
    device $name sg13_lv_nmos [expr {$x - 0.765}] $y \
        w $w l 0.13 nf 1 guard 1 viasrc 0 viadrn 0 viagate 0 gate_to_polycont 0.32
    set yd [lindex $::port_at($name,D) 1]
    set offset [expr {[lindex $::port_at($name,G) 1] - $yd - 0.025}]
    foreach side {top bottom} sign {1 -1} {
        set yg [expr {$yd + $sign * $offset}]
        rect metal1 [expr {$x - 0.22}] [expr {$yg - 0.105}] [expr {$x + 0.22}] [expr {$yg + 0.105}]
        set ::port_at($name,gate_$side) [list $x $yg]
    }
    foreach side {-1 1} port {drain source} {
        set xd [expr {$x + $side * 0.255}]
        rect metal1 [expr {$x + $side * 0.5}] [expr {$yd - 0.155}] [expr {$x + $side * 0.125}] [expr {$yd + 0.155}]
        via via1 $xd $yd 0
        rect metal2 [expr {$x + $side * 0.85}] [expr {$yd - 0.1}] [expr {$x + $side * 0.11}] [expr {$yd + 0.1}]
        set ::port_at($name,$port) [list $xd $yd]
    }
    via via2 {*}$::port_at($name,drain) 0
    via via3 {*}$::port_at($name,drain)
}
series_mos mnn1 $x_en $y_n 0.6
small_mos mnn2 sg13_lv_nmos $x_on $y_n 0.6
small_mos mminvn sg13_lv_nmos $x_inv $y_n 0.5
small_mos mnp1 sg13_lv_pmos $x_en $y_p 0.6
small_mos mnp2 sg13_lv_pmos $x_on $y_p 0.6
small_mos mminvp sg13_lv_pmos $x_inv $y_p 1

# NMOS rings to the VSS trunk, PMOS rings up to the VDD rail
foreach x [list $x_en $x_on $x_inv] {
    rect metal1 [expr {$x + 0.37}] [expr {$y_logic_vss - 0.2}] [expr {$x + 0.63}] [expr {$y_n + 0.05}]
    stack 1 4 [expr {$x + 0.5}] $y_logic_vss
}
wire metal4 0.4 $x_trunk $y_logic_vss [expr {$x_inv + 0.5}] $y_logic_vss
foreach name {mnp1 mnp2 mminvp} x [list $x_en $x_on $x_inv] {
    lassign [at $name box] x1 y1 x2 y2
    rect metal1 [expr {$x + 0.37}] [expr {$y2 - 0.05}] [expr {$x + 0.63}] [expr {$height - 1.8}]
    stack 1 4 [expr {$x + 0.5}] [expr {$height - 2}]
}

# join the gates of each column
foreach lower {mnn1 mnn2 mminvn} upper {mnp1 mnp2 mminvp} {
    lassign [gate_via $lower top] x y_low
    lassign [gate_via $upper bottom] x y_high
    wire metal2 0.2 $x $y_low $x $y_high
}

# test_en and en from the left edge into the PMOS top gate pads
set y_test_en 54.6
set y_en 55.4
foreach name {mnp1 mnp2} y [list $y_test_en $y_en] net {test_en en} {
    lassign [gate_via $name top] x yg
    wire metal2 0.2 $x $yg $x $y
    via via2 $x $y
    rect metal3 0 [expr {$y - 0.2}] $x [expr {$y + 0.2}]
    pin $net metal3 0.3 $y
}

# nand between the series NMOS
lassign [at mnn1 source] x1 y
lassign [at mnn2 drain] x2 y
wire metal2 0.2 $x1 $y $x2 $y

# test_onb: both PMOS drains and the upper NMOS drain, into the inverter gates
lassign [at mnn1 drain] x_onb y_low
lassign [at mnp1 drain] x_onb y_high
wire metal4 0.4 $x_onb $y_low $x_onb $y_high
lassign [at mnp2 drain] x y
wire metal4 0.4 $x_onb $y_high $x $y_high
set y_onb [expr {($y_n + $y_p + 1.9) / 2.0}]
set x_onb_via [expr {$x_inv + 0.6}]
wire metal2 0.2 $x_inv $y_onb $x_onb_via $y_onb
via via2 $x_onb_via $y_onb
via via3 $x_onb_via $y_onb
wire metal4 0.4 $x_onb $y_onb $x_onb_via $y_onb

# test_on: inverter drains joined on Metal3, out on Metal4 to the switch and the bottom edge
lassign [at mminvn drain] x_out y_low
lassign [at mminvp drain] x_out y_high
wire metal3 0.2 $x_out $y_low $x_out $y_high
set y_test_on 54.4
wire metal4 0.4 $x_out $y_high $x_out $y_test_on
wire metal4 0.4 $x_out $y_test_on $x_test_on $y_test_on
rect metal4 [expr {$x_test_on - 0.5}] 0 [expr {$x_test_on + 0.5}] [expr {$y_test_on + 0.2}]
pin test_on metal4 $x_test_on 0.5

# switch gate out to the left and up, onto the test_on line
lassign [at msw G] xg yg
set x_gate [expr {[lindex [at msw box] 0] - 0.8}]
set y_gate [expr {$yg + 0.8}]
wire metal2 0.2 $xg $yg $x_gate $yg
wire metal2 0.2 $x_gate $yg $x_gate $y_gate
stack 2 4 $x_gate $y_gate
wire metal4 0.4 $x_gate $y_gate $x_test_on $y_gate

select top cell
puts [format "test_atten: %.2f um by %.2f um" $width $height]
