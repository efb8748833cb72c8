# Irinc macro layout

set here [file dirname [file normalize [info script]]]

# Draw one block from its script at the global level, then drop the globals that the
# script made, so that no name that one script used leaks into the next
proc draw_block {cell} {
    set before [info globals]
    uplevel #0 [list source [file join $::here $cell.tcl]]
    foreach name [info globals] {
        if {$name ni $before} {
            uplevel #0 [list unset $name]
        }
    }
    puts "layout: $cell drawn"
}

# blocks, each drawn as its own cell
foreach cell {nc_core bias test_atten detectors} {
    draw_block $cell
}

load irinc -silent
set ::top_cell irinc

proc at {name port} { return $::port_at($name,$port) }
proc x_of {name port} { return [lindex $::port_at($name,$port) 0] }
proc y_of {name port} { return [lindex $::port_at($name,$port) 1] }
proc left {name} { return [lindex [at_box $name] 0] }
proc bottom {name} { return [lindex [at_box $name] 1] }
proc right {name} { return [lindex [at_box $name] 2] }
proc top {name} { return [lindex [at_box $name] 3] }

# width and height of a drawn cell's bounds
proc cell_size {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    load $::top_cell
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Macro pin: a label over a box of its wire that ends on the macro's edge, with
# the direction and use that the abstract carries
proc macro_pin {net layer x1 y1 x2 y2 class {use signal}} {
    box $x1 $y1 $x2 $y2
    label $net c $layer
    port make
    port class $class
    port use $use
}

# TopVia1 array filling a box, with both metals drawn
proc topvia1 {x1 y1 x2 y2} {
    rect metal5 $x1 $y1 $x2 $y2
    rect metal6 $x1 $y1 $x2 $y2
    via_array via5 [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
}

# TopVia2 over a whole box, with both metals drawn. Magic places the cuts inside the
# painted area, so the box must be at least 1.9 um on a side for one cut.
proc topvia2 {x1 y1 x2 y2} {
    rect metal6 $x1 $y1 $x2 $y2
    rect metal7 $x1 $y1 $x2 $y2
    rect via6 $x1 $y1 $x2 $y2
}

# Via4 array filling a box, with both metals drawn
proc via4_box {x1 y1 x2 y2} {
    rect metal4 $x1 $y1 $x2 $y2
    rect metal5 $x1 $y1 $x2 $y2
    via_array via4 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# vias from Metal2 up to Metal4 at x y, for a Metal2 riser meeting a Metal4 line
proc via23 {x y} {
    via via2 $x $y
    via via3 $x $y
}

# Set the floorplan. The core keeps its own origin. The left column holds the
# test attenuator under the RFIN line and the bias cell above it, the right
# column the detectors under the output lines. Channels between the columns and
# the core carry the supply straps and the lines between the blocks, and a
# channel under the core carries tap, test_on and vbp to the detectors.
lassign [cell_size bias] bias_width bias_height
lassign [cell_size test_atten] atten_width atten_height
lassign [cell_size detectors] det_width det_height

set core_left -8.3
set core_right 255.84
set core_top 280.28

# RFIN joins the core's TopMetal1 strip (x -4 to 2 um, y 150.7 to 185.4 um). The line runs
# on 2 um of TopMetal2, the metal farthest from the substrate, 2.5 um above the attenuator's
# edge and 10 um below the bias cell, because each femtofarad on RFIN costs input match at
# ss_hot.
set rfin_low 176.4
set rfin_high 178.4

# left channel: VSS and VDD straps on Metal5, vbp riser on Metal2
set x_vss_left -12.0
set x_vdd_left -17.0
set x_vbp_left -21.0
set channel_left -23.5
set column_right [expr {$channel_left - 1.5}]
set column_width [expr {max($bias_width, $atten_width)}]
set column_left [expr {$column_right - $column_width}]

# far left channel: the en riser on Metal4
set x_en_riser [expr {$column_left - 4.0}]
set macro_left [expr {$x_en_riser - 6.0}]

# bottom channel and VSS bar
set y_vbp_bottom -4.0
set y_test_on_bottom -8.0
set y_tap_bottom -13.0
set vss_bar_high -17.0
set vss_bar_low -23.0
set macro_bottom $vss_bar_low

# right channel: vbp and test_on on Metal4, tap on TopMetal2. test_on rises right of vbp,
# because its run under the core lies below vbp's and must not cross it.
set x_vbp_right 259.0
set x_tap_right 263.0
set x_test_on_right 267.0
set det_left 270.0
set det_right [expr {$det_left + $det_width}]
set x_vdd_right [expr {$det_right + 4.0}]
set macro_right [expr {$x_vdd_right + 6.0}]

# output lines on TopMetal2
set outp_low 175.82
set outp_high 177.82
set outn_low 171.32
set outn_high 173.32
set det_top [expr {$outn_low - 6.0}]
set det_bottom [expr {max(0.0, $det_top - $det_height)}]

# VDD bar
set vdd_bar_low [expr {max($core_top, $rfin_high + 10.0 + $bias_height) + 4.0}]
set vdd_bar_high [expr {$vdd_bar_low + 6.0}]
set macro_top $vdd_bar_high

# place the blocks
block xcore nc_core $core_left 0
block xatten test_atten [expr {$column_right - $atten_width}] [expr {$rfin_low - 2.5 - $atten_height}]
block xbias bias [expr {$column_right - $bias_width}] [expr {$rfin_high + 10.0}]
block xdet detectors $det_left $det_bottom
puts "layout: blocks placed, macro [expr {$macro_right - $macro_left}] by [expr {$macro_top - $macro_bottom}] um"

# supply bars across the whole macro on TopMetal1
rect metal6 $macro_left $vss_bar_low $macro_right $vss_bar_high
rect metal6 $macro_left $vdd_bar_low $macro_right $vdd_bar_high
macro_pin vss metal6 $macro_left $vss_bar_low $macro_right $vss_bar_high inout ground
macro_pin vdd metal6 $macro_left $vdd_bar_low $macro_right $vdd_bar_high inout power

# Stack every metal at the four corners of the outline on the bars. Magic's abstract
# obstructs the extent of each layer's metal, so with metal at every corner the obstruction
# covers the whole outline and the chip's router keeps off the outputs and RFIN on every
# layer. The stacks sit on VDD and VSS, so they add no floating net.
foreach {x y} [list [expr {$macro_left + 2.0}] [expr {$vss_bar_low + 2.0}] [expr {$macro_right - 2.0}] [expr {$vss_bar_low + 2.0}] \
        [expr {$macro_left + 2.0}] [expr {$vdd_bar_high - 2.0}] [expr {$macro_right - 2.0}] [expr {$vdd_bar_high - 2.0}]] {
    stack 1 6 $x $y
    topvia2 [expr {$x - 1.25}] [expr {$y - 1.25}] [expr {$x + 1.25}] [expr {$y + 1.25}]
}

# Bring VDD on 6 um of TopMetal1 from the bar down over the core's VDD trunk (Metal5,
# x 249.84 to 255.84 um) to the load plate, where the trunk takes the loads' 8.7 mA, and
# tie the trunk's top end into the bar as well
rect metal6 249.84 186.78 255.84 $vdd_bar_high
topvia1 249.84 186.78 255.84 195.78
rect metal5 249.84 $core_top 255.84 $vdd_bar_high
topvia1 249.84 $vdd_bar_low 255.84 $vdd_bar_high

# Drop the core's VSS return (TopMetal1, x 241.84 to 247.84 um, from y 163.28 um)
# straight into the VSS bar on TopMetal1, so the core's current crosses no via.
rect metal6 241.84 $vss_bar_low 247.84 163.5

# left channel straps: VSS from the bar up to the bias cell's VSS rail, VDD from the bar
# down to the attenuator's VDD rail
set bias_vss_y [expr {[bottom xbias] + 2.0}]
set bias_vdd_y [expr {[top xbias] - 2.0}]
set atten_vss_y [expr {[bottom xatten] + 2.0}]
set atten_vdd_y [expr {[top xatten] - 2.0}]
rect metal5 [expr {$x_vss_left - 1.5}] $vss_bar_low [expr {$x_vss_left + 1.5}] [expr {$bias_vss_y + 2.0}]
topvia1 [expr {$x_vss_left - 1.5}] $vss_bar_low [expr {$x_vss_left + 1.5}] $vss_bar_high
rect metal5 [expr {$x_vdd_left - 1.5}] [expr {$atten_vdd_y - 2.0}] [expr {$x_vdd_left + 1.5}] $vdd_bar_high
topvia1 [expr {$x_vdd_left - 1.5}] $vdd_bar_low [expr {$x_vdd_left + 1.5}] $vdd_bar_high

# block rails on Metal4 out to the straps
rect metal4 [right xbias] [expr {$bias_vss_y - 2.0}] [expr {$x_vss_left + 1.5}] [expr {$bias_vss_y + 2.0}]
via4_box [expr {$x_vss_left - 1.5}] [expr {$bias_vss_y - 2.0}] [expr {$x_vss_left + 1.5}] [expr {$bias_vss_y + 2.0}]
rect metal4 [right xbias] [expr {$bias_vdd_y - 2.0}] [expr {$x_vdd_left + 1.5}] [expr {$bias_vdd_y + 2.0}]
via4_box [expr {$x_vdd_left - 1.5}] [expr {$bias_vdd_y - 2.0}] [expr {$x_vdd_left + 1.5}] [expr {$bias_vdd_y + 2.0}]
rect metal4 [right xatten] [expr {$atten_vss_y - 2.0}] [expr {$x_vss_left + 1.5}] [expr {$atten_vss_y + 2.0}]
via4_box [expr {$x_vss_left - 1.5}] [expr {$atten_vss_y - 2.0}] [expr {$x_vss_left + 1.5}] [expr {$atten_vss_y + 2.0}]
rect metal4 [right xatten] [expr {$atten_vdd_y - 2.0}] [expr {$x_vdd_left + 1.5}] [expr {$atten_vdd_y + 2.0}]
via4_box [expr {$x_vdd_left - 1.5}] [expr {$atten_vdd_y - 2.0}] [expr {$x_vdd_left + 1.5}] [expr {$atten_vdd_y + 2.0}]

# detector rails: VSS straight down into the bar at both ends, VDD out to a strap at the right edge
set det_vss_y [expr {[bottom xdet] + 2.0}]
set det_vdd_y [expr {[top xdet] - 2.0}]
foreach x [list [expr {[left xdet] + 3.0}] [expr {[right xdet] - 3.0}]] {
    via4_box [expr {$x - 2.0}] [expr {$det_vss_y - 2.0}] [expr {$x + 2.0}] [expr {$det_vss_y + 2.0}]
    rect metal5 [expr {$x - 2.0}] $vss_bar_low [expr {$x + 2.0}] [expr {$det_vss_y + 2.0}]
    topvia1 [expr {$x - 2.0}] $vss_bar_low [expr {$x + 2.0}] $vss_bar_high
}
rect metal4 [right xdet] [expr {$det_vdd_y - 2.0}] [expr {$x_vdd_right + 1.5}] [expr {$det_vdd_y + 2.0}]
via4_box [expr {$x_vdd_right - 1.5}] [expr {$det_vdd_y - 2.0}] [expr {$x_vdd_right + 1.5}] [expr {$det_vdd_y + 2.0}]
rect metal5 [expr {$x_vdd_right - 1.5}] [expr {$det_vdd_y - 2.0}] [expr {$x_vdd_right + 1.5}] $vdd_bar_high
topvia1 [expr {$x_vdd_right - 1.5}] $vdd_bar_low [expr {$x_vdd_right + 1.5}] $vdd_bar_high

# RFIN from the pin at the left edge into the core's strip, and down into the attenuator's
# plate at the plate's corner
rect metal7 $macro_left $rfin_low 1.0 $rfin_high
topvia2 -3.0 $rfin_low 1.0 $rfin_high
lassign [at xatten rfin] x y
rect metal6 [expr {$x - 1.0}] $y [expr {$x + 1.0}] $rfin_high
topvia2 [expr {$x - 1.0}] $rfin_low [expr {$x + 1.0}] $rfin_high
macro_pin rfin metal7 $macro_left $rfin_low [expr {$macro_left + 6.0}] $rfin_high input

# vbp from the bias cell into the core on Metal4, down the left channel on Metal2,
# under the core on Metal4 and up the right channel to the detectors
lassign [at xbias vbp] x y_vbp
lassign [at xcore vbp] x_core_vbp y_core_vbp
wire metal4 0.6 $x $y_vbp $x_vbp_left $y_vbp
wire metal4 0.6 $x_vbp_left $y_core_vbp [expr {$x_core_vbp + 0.3}] $y_core_vbp
wire metal2 0.6 $x_vbp_left $y_vbp_bottom $x_vbp_left [expr {max($y_vbp, $y_core_vbp)}]
foreach y [list $y_vbp $y_core_vbp $y_vbp_bottom] {
    via23 $x_vbp_left $y
}
wire metal4 0.6 $x_vbp_left $y_vbp_bottom $x_vbp_right $y_vbp_bottom
lassign [at xdet vbp] x y
wire metal4 0.6 $x_vbp_right $y_vbp_bottom $x_vbp_right $y
wire metal4 0.6 $x_vbp_right $y $x $y

# test_on from the attenuator down to the bottom channel and over to the detectors on Metal4
lassign [at xatten test_on] x y
wire metal4 0.6 $x $y $x $y_test_on_bottom
wire metal4 0.6 $x $y_test_on_bottom $x_test_on_right $y_test_on_bottom
lassign [at xdet test_en] x_det y
wire metal4 0.6 $x_test_on_right $y_test_on_bottom $x_test_on_right $y
via via3 $x_test_on_right $y
wire metal3 0.4 $x_test_on_right $y $x_det $y

# tap on TopMetal2 under the core, far from the substrate, Metal5 at both ends
lassign [at xatten tap] x y
wire metal5 0.6 $x $y $x [expr {$y_tap_bottom + 1.0}]
topvia1 [expr {$x - 1.0}] [expr {$y_tap_bottom - 1.0}] [expr {$x + 1.0}] [expr {$y_tap_bottom + 1.0}]
topvia2 [expr {$x - 1.0}] [expr {$y_tap_bottom - 1.0}] [expr {$x + 1.0}] [expr {$y_tap_bottom + 1.0}]
rect metal7 [expr {$x - 1.0}] [expr {$y_tap_bottom - 1.0}] [expr {$x_tap_right + 1.0}] [expr {$y_tap_bottom + 1.0}]
lassign [at xdet tap] x_det y
rect metal7 [expr {$x_tap_right - 1.0}] [expr {$y_tap_bottom - 1.0}] [expr {$x_tap_right + 1.0}] [expr {$y + 1.0}]
topvia2 [expr {$x_tap_right - 1.0}] [expr {$y - 1.0}] [expr {$x_tap_right + 1.0}] [expr {$y + 1.0}]
topvia1 [expr {$x_tap_right - 1.0}] [expr {$y - 1.0}] [expr {$x_tap_right + 1.0}] [expr {$y + 1.0}]
wire metal5 0.6 $x_tap_right $y $x_det $y

# OUTP on TopMetal2 from the core's OUTP strip to the right edge
rect metal7 230.0 $outp_low $macro_right $outp_high
macro_pin outp metal7 [expr {$macro_right - 4.0}] $outp_low $macro_right $outp_high output

# OUTN from the core's Metal5 strip (x 191 to 220.42 um, y 143.2 to 151.2 um) up to
# TopMetal2, then along under OUTP to the right edge
rect metal5 220.0 143.2 238.0 151.2
topvia1 232.0 143.2 238.0 151.2
topvia2 232.0 145.2 238.0 151.2
set x_outn_turn 259.0
rect metal7 232.0 145.2 [expr {$x_outn_turn + 1.0}] 147.2
rect metal7 [expr {$x_outn_turn - 1.0}] 145.2 [expr {$x_outn_turn + 1.0}] $outn_high
rect metal7 [expr {$x_outn_turn - 1.0}] $outn_low $macro_right $outn_high
macro_pin outn metal7 [expr {$macro_right - 4.0}] $outn_low $macro_right $outn_high output

# detector inputs: TopMetal1 drops from the lines into the detectors' pads
foreach net {outp outn} low [list $outp_low $outn_low] high [list $outp_high $outn_high] {
    lassign [at xdet $net] x y
    rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] $high
    topvia2 [expr {$x - 1.0}] $low [expr {$x + 1.0}] $high
}

# detector outputs straight out to the right edge on Metal4
foreach net {detp detn detr} {
    lassign [at xdet $net] x y
    wire metal4 0.6 $x $y [expr {$macro_right - 0.3}] $y
    macro_pin $net metal4 [expr {$macro_right - 1.0}] [expr {$y - 0.3}] $macro_right [expr {$y + 0.3}] output
}

# en from its pin along the core's en line, up the far left channel on Metal4 into
# the attenuator and the bias cell on Metal3
lassign [at xcore en] x_core_en y_en
wire metal3 0.4 [expr {$macro_left + 0.2}] $y_en $x_core_en $y_en
macro_pin en metal3 $macro_left [expr {$y_en - 0.2}] [expr {$macro_left + 1.0}] [expr {$y_en + 0.2}] input
via via3 $x_en_riser $y_en
lassign [at xbias en] x y_bias_en
wire metal4 0.4 $x_en_riser $y_en $x_en_riser $y_bias_en
foreach block {xatten xbias} {
    lassign [at $block en] x y
    via via3 $x_en_riser $y
    wire metal3 0.4 $x_en_riser $y $x $y
}

# trim inputs straight out to the left edge
foreach bit {3 2 1 0} {
    lassign [at xcore trim$bit] x y
    wire metal3 0.4 [expr {$macro_left + 0.2}] $y $x $y
    macro_pin trim$bit metal3 $macro_left [expr {$y - 0.2}] [expr {$macro_left + 1.0}] [expr {$y + 0.2}] input
}

# test port and test enable straight out to the left edge
lassign [at xatten testin] x y_testin
wire metal5 0.6 [expr {$macro_left + 0.3}] $y_testin $x $y_testin
macro_pin testin metal5 $macro_left [expr {$y_testin - 0.3}] [expr {$macro_left + 1.0}] [expr {$y_testin + 0.3}] input
lassign [at xatten test_en] x y_test_en
wire metal3 0.4 [expr {$macro_left + 0.2}] $y_test_en $x $y_test_en
macro_pin test_en metal3 $macro_left [expr {$y_test_en - 0.2}] [expr {$macro_left + 1.0}] [expr {$y_test_en + 0.2}] input

# Antenna diodes on the pins that reach only gates, next to their pins. The chip's
# routing will hang long wires on these pins. Each diode is the drain of an NMOS held
# off, with its gate, source and ring on VSS; its drain rises to Metal4 and drops onto
# its line through Via3.
proc antenna_diode {name x y y_line} {
    small_mos $name sg13_lv_nmos $x $y 1
    lassign [at_box $name] x1 y1 x2 y2
    lassign $::port_at($name,gate_bottom) xg yg
    rect metal1 [expr {$xg - 0.1}] $y1 [expr {$xg + 0.1}] $yg
    lassign $::port_at($name,drain) xd yd
    wire metal4 0.4 $xd $yd $xd $y_line
    via via3 $xd $y_line
}
set x_diode [expr {$x_en_riser + 5.0}]
foreach net {trim0 trim1 trim2 trim3 en} {
    lassign [at xcore $net] x y
    antenna_diode diode_$net $x_diode 6.5 $y
    set x_diode [expr {$x_diode + 4.0}]
}
antenna_diode diode_test_en [expr {$macro_left + 3.0}] [expr {$y_test_en + 2.0}] $y_test_en

# name the nets between the blocks in the top cell, without making them ports
foreach {net layer x y} [list tap metal7 $x_tap_right $y_tap_bottom test_on metal4 $x_test_on_right $y_test_on_bottom \
        vbp metal4 $x_vbp_right $y_vbp_bottom] {
    box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
}

# ask for the abstract, whose outline is the bars' and the pins' extent
set ::write_abstract 1
