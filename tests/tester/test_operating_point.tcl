# Tests of the operating-point guide for the command benches

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts ngspice.tcl]
source [file join $root tests check.tcl]

set work [file join $root build operating-point-tests]
file delete -force $work
file mkdir $work
cd $work

proc write {name text} {
    set handle [open $name w]
    puts -nonewline $handle $text
    close $handle
    return [file normalize $name]
}
proc guide_of {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# a flat macro: the inner nets take the extraction's names
set flat [write flat.spice ".subckt irinc rfin outp vdd vss\nXM1 outp xbias_vgn vss vss sg13_lv_nmos w=1u l=1u\n.ends\n"]
set guide [guide_of [ngspice::operating_point $root $flat]]
puts "flat: [lindex [split $guide \n] 5]"
check "the bias loop's nets are renamed" {[string first "v(xdut.xbias_vpc)" $guide] >= 0 && [string first "v(xdut.xbias_vgn)" $guide] >= 0}
check "the core's nets are renamed" {[string first "v(xdut.xcore_vbpcs)" $guide] >= 0}
check "no schematic name is left" {[string first "xdut.xbias." $guide] < 0 && [string first "xdut.xcore." $guide] < 0}
check "the macro's own nets stay" {[string first "v(xdut.vbp)" $guide] >= 0 && [string first "v(outp)" $guide] >= 0}

# the schematic: the names stay as they are
set hierarchy [write hierarchy.spice ".subckt irinc rfin outp vdd vss\nXBIAS vbp en vdd vss bias\nXCORE rfin outp outn t3 t2 t1 t0 en vbp vdd vss nc_core\n.ends\n"]
set guide [guide_of [ngspice::operating_point $root $hierarchy]]
check "the schematic keeps its hierarchical names" {[string first "v(xdut.xbias.vpc)" $guide] >= 0 && [string first "v(xdut.xcore.idac)" $guide] >= 0}

# bad inputs fail
set other [write other.spice ".subckt nc_core a b\n.ends\n"]
check "a netlist without the macro fails" {[catch {ngspice::operating_point $root $other}] == 1}
check "a missing netlist fails" {[catch {ngspice::operating_point $root [file join $work missing.spice]}] == 1}

finish
