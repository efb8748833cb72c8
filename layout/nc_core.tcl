# Noise-cancelling core layout

set here [file dirname [file normalize [info script]]]

# blocks, each drawn as its own cell
foreach block {trim_dac cs_stage cg_stage} {
    source [file join $here $block.tcl]
    puts "layout: $block drawn, [lrange [box values] 0 3]"
}

load nc_core -silent
set ::top_cell nc_core

# stack the blocks so that neighbours share a rail: DAC, CS stage, CG stage
block dac trim_dac 0 0
set y_cs [expr {[lindex [at_box dac] 3] - 4}]
block cs cs_stage 0 $y_cs
set y_cg [expr {[lindex [at_box cs] 3] - 4}]
block cg cg_stage 0 $y_cg
set right [expr {max([lindex [at_box cs] 2], [lindex [at_box cg] 2])}]

# rfin down the left side on 6 um of TopMetal1, from the CG input pair to the C_C plates
lassign [at cg rfin] x_cg y_cg_rfin
lassign [at cs rfin] x_cs y_cs_rfin
rect metal6 -4 [expr {$y_cs_rfin - 1.5}] 2 [expr {$y_cg_rfin + 1}]
pin rfin metal6 1 [expr {($y_cs_rfin + $y_cg_rfin) / 2.0}]

# load row right of the stages, above the shared VSS rail: dummy, R_L half, three
# R_L/3, R_L half, dummy, every body 4 um wide and centred on one line, so that the
# parallel halves of R_L share the centroid of the R_L/3 units
set half_length 8.26
set x_load [expr {$right + 3}]
set y_half [expr {$y_cg + 7.3}]
set y_unit [expr {$y_half + ($half_length - 4) / 2.0}]
set x $x_load
foreach {name length y} [list rld1 $half_length $y_half rlpa $half_length $y_half \
        rln1 4 $y_unit rln2 4 $y_unit rln3 4 $y_unit rlpb $half_length $y_half rld2 $half_length $y_half] {
    device $name rppd $x $y w 4 l $length bar 0
    set x [expr {[lindex [at_box $name] 2] + 1.5}]
}
set load_right [expr {$x - 1.5}]

# Add a second row of Via1 on each load head over Metal1 drawn onto the body, and
# grow Metal2 up to metal "to" away from the body to y_far, with via arrays. The
# generator's single row of nine Via1 carried 0.25 mA a via in an R_L/3 unit.
proc load_head {name end to y_far} {
    lassign [at $name $end] x y
    set inward [expr {$end eq "R2" ? 1 : -1}]
    set y_near [expr {$y + $inward * 0.615}]
    rect metal1 [expr {$x - 1.98}] $y [expr {$x + 1.98}] $y_near
    rect metal2 [expr {$x - 1.93}] $y [expr {$x + 1.93}] $y_near
    for {set k -4} {$k <= 4} {incr k} {
        via via1 [expr {$x + 0.41 * $k}] [expr {$y + $inward * 0.46}] 0
    }
    for {set level 2} {$level < $to} {incr level} {
        rect metal$level [expr {$x - 1.93}] $y_near [expr {$x + 1.93}] $y_far
        via_array via$level [expr {$x - 1.83}] [expr {$y_near - $inward * 0.1}] [expr {$x + 1.83}] [expr {$y_far + $inward * 0.1}]
    }
    rect metal$to [expr {$x - 1.93}] $y_near [expr {$x + 1.93}] $y_far
}

# supply trunks on Metal5 at the right edge, rails extended to them on Metal4
set x_vss [expr {$load_right + 6}]
set x_vdd [expr {$x_vss + 8}]
set core_right [expr {$x_vdd + 3}]
set y_top [lindex [at_box cg] 3]
rect metal4 [lindex [at_box dac] 2] 0 $core_right 4
rect metal4 [lindex [at_box cs] 2] [expr {$y_cs}] $core_right [expr {$y_cs + 4}]
rect metal4 [lindex [at_box cs] 2] $y_cg $core_right [expr {$y_cg + 4}]
rect metal4 [lindex [at_box cg] 2] [expr {$y_top - 4}] $core_right $y_top
rect metal5 [expr {$x_vss - 3}] 0 [expr {$x_vss + 3}] [expr {$y_cg + 4}]
rect metal5 [expr {$x_vdd - 3}] $y_cs [expr {$x_vdd + 3}] $y_top
foreach {x y} [list $x_vss 2 $x_vss [expr {$y_cg + 2}] $x_vdd [expr {$y_cs + 2}] $x_vdd [expr {$y_top - 2}]] {
    via_array via4 [expr {$x - 2.7}] [expr {$y - 1.7}] [expr {$x + 2.7}] [expr {$y + 1.7}]
}

# the CS current's return on TopMetal1 from the CS rows to the VSS pin over the trunk
# The pin sits on TopMetal1 so that the return crosses no via. The TopVia1 block
# under it takes the rail currents.
lassign [at cs vss_return] x y_return
rect metal6 [expr {$x - 1}] [expr {$y_return - 1.8}] [expr {$x_vss + 3}] [expr {$y_return + 1.8}]
rect metal6 [expr {$x_vss - 3}] [expr {$y_cg - 6}] [expr {$x_vss + 3}] [expr {$y_return + 1.8}]
rect metal5 [expr {$x_vss - 3}] [expr {$y_cg - 6}] [expr {$x_vss + 3}] [expr {$y_cg + 4}]
via_array via5 [expr {$x_vss - 2.6}] [expr {$y_cg - 5.6}] [expr {$x_vss + 2.6}] [expr {$y_return + 1.4}]
pin vss metal6 $x_vss $y_return

# load tops up to a Metal4 and Metal5 plate above the row, which reaches the VDD
# trunk on Metal4 alone through one Via4 array
set plate_low [expr {$y_cg + 17.5}]
set plate_high [expr {$y_cg + 26.5}]
foreach name {rlpa rln1 rln2 rln3 rlpb} {
    load_head $name R1 4 $plate_low
}
set plate_left [expr {[lindex [at rlpa R1] 0] - 1.93}]
rect metal4 $plate_left $plate_low [expr {$x_vdd + 2.9}] $plate_high
rect metal5 $plate_left $plate_low [expr {$x_vdd - 4}] $plate_high
via_array via4 [expr {$plate_left + 0.1}] [expr {$plate_low + 0.1}] [expr {$x_vdd - 4.1}] [expr {$plate_high - 0.1}]
via_array via4 [expr {$x_vdd - 2.7}] [expr {$plate_low + 0.1}] [expr {$x_vdd + 2.7}] [expr {$plate_high - 0.1}]
pin vdd metal5 $x_vdd [expr {($plate_low + $plate_high) / 2.0}]

# load rings down to the VSS rail
foreach name {rld1 rlpa rln1 rln2 rln3 rlpb rld2} {
    lassign [at_box $name] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    rect metal1 [expr {$xc - 0.3}] [expr {$y_cg + 1.8}] [expr {$xc + 0.3}] $y1
    stack 1 4 $xc [expr {$y_cg + 2}]
}

# dummies: both ends on their own ring
foreach name {rld1 rld2} {
    lassign [at $name R1] x1 y1
    lassign [at_box $name] b1 c1 b2 c2
    rect metal2 [expr {$x1 - 0.25}] [lindex [at $name R2] 1] [expr {$x1 + 0.25}] $c2
    via via1 $x1 $c2
}

# outp on TopMetal2 from the CG stage along the row, down into both R_L halves
lassign [at cg outp] x y_outp
set outp_low [expr {$y_outp - 1.0}]
set outp_high [expr {$y_outp + 1.0}]
set x_feed [lindex [at rln2 R2] 0]
rect metal7 [lindex [at_box cg] 2] $outp_low [expr {[lindex [at rlpb R2] 0] + 2.5}] $outp_high
set y_landing [expr {$y_cg + 6.0}]
foreach name {rlpa rlpb} {
    load_head $name R2 5 $y_landing
    lassign [at $name R2] x y
    set y_near [expr {$y + 0.615}]
    via_array via5 [expr {$x - 1.53}] [expr {$y_landing + 0.4}] [expr {$x + 1.53}] [expr {$y_near - 0.4}]
    rect metal6 [expr {$x - 1.93}] $y_landing [expr {$x + 1.93}] $y_near
    rect metal7 [expr {$x - 1.93}] $outp_low [expr {$x + 1.93}] [expr {$y_landing + 3.9}]
    rect via6 [expr {$x - 1.93}] $y_landing [expr {$x + 1.93}] [expr {$y_landing + 3.9}]
}
pin outp metal7 $x_feed $y_outp

# outn on 8 um of Metal5 from the cascodes straight up under the middle unit, into
# a Metal4 and Metal5 collector under the three R_L/3 units
lassign [at cs outn] x y_outn
set collector_low [expr {$y_cg + 4.6}]
set collector_high [expr {$y_cg + 7.6}]
foreach name {rln1 rln2 rln3} {
    load_head $name R2 4 $collector_high
}
set collector_left [expr {[lindex [at rln1 R2] 0] - 1.93}]
set collector_right [expr {[lindex [at rln3 R2] 0] + 1.93}]
rect metal4 $collector_left $collector_low $collector_right $collector_high
rect metal5 $collector_left $collector_low $collector_right $collector_high
via_array via4 [expr {$collector_left + 0.1}] [expr {$collector_low + 0.1}] [expr {$collector_right - 0.1}] [expr {$collector_high - 0.1}]
rect metal5 [lindex [at_box cs] 2] [expr {$y_outn - 3.5}] [expr {$x_feed + 4}] [expr {$y_outn + 4.5}]
rect metal5 [expr {$x_feed - 4}] [expr {$y_outn - 3.5}] [expr {$x_feed + 4}] $collector_high
pin outn metal4 $x_feed [expr {($collector_low + $collector_high) / 2.0}]

# vbpcs from the CS loop down to the DAC unit gates on Metal4
lassign [at dac vbp] x_dac y_dac_vbp
lassign [at cs vbpcs] x y_cs_vbpcs
wire metal4 0.6 -3 $y_dac_vbp 0.3 $y_dac_vbp
wire metal3 0.4 -3 $y_cs_vbpcs [expr {$x + 0.2}] $y_cs_vbpcs
via via3 -3 $y_cs_vbpcs
wire metal4 0.6 -3 $y_dac_vbp -3 $y_cs_vbpcs

# idac from the CS replica down to the DAC, all on Metal4 so that it needs no vias
# It carries the replica current, up to 1.6 mA, so it is 2 um wide.
lassign [at dac idac] x_dac y_dac_idac
lassign [at cs idac] x y_cs_idac
wire metal4 2.0 -5 $y_dac_idac [expr {$x_dac + 0.5}] $y_dac_idac
wire metal4 2.0 -5 $y_cs_idac [expr {$x + 0.5}] $y_cs_idac
wire metal4 2.0 -5 $y_dac_idac -5 $y_cs_idac

# trim inputs and the global bias out to the left edge
foreach bit {3 2 1 0} {
    lassign [at dac trim$bit] x y
    wire metal3 0.4 -8 $y 0.3 $y
    pin trim$bit metal3 -7.8 $y
}
lassign [at cg vbp] x y
wire metal4 0.6 -8 $y [expr {$x + 0.3}] $y
pin vbp metal4 -7.8 $y

# en from its pin above the trim inputs up the left edge on Metal4, into both
# stages on Metal3. The riser keeps to the core's left edge, 2 um from the idac
# riser, to hold its coupling onto idac down.
set x_en -8
set y_en 4.5
wire metal3 0.4 -8 $y_en -7.5 $y_en
via via3 $x_en $y_en
pin en metal3 -7.8 $y_en
set y_top_en [lindex [at cg en] 1]
wire metal4 0.4 $x_en $y_en $x_en $y_top_en
foreach stage {cs cg} {
    lassign [at $stage en] x y
    via via3 $x_en $y
    wire metal3 0.4 $x_en $y $x $y
}

# label the core's bias nets on their Metal4 risers, without making them ports, so that
# the benches' node sets reach them in every extraction
foreach {net x y} [list vbpcs -3 $y_cs_vbpcs idac -5 $y_cs_idac] {
    box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c metal4
}
