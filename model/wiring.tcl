# Wiring between the blocks, read from the assembled macro's extraction

namespace eval wiring {}

# value of a SPICE number with an optional scale suffix
proc wiring::number {text} {
    if {![regexp -nocase {^([-+0-9.eE]+)(f|p|n|u|m|a)?$} $text -> value suffix]} {
        error "capacitor value is not a number: $text"
    }
    if {![string is double -strict $value]} {
        error "capacitor value is not a number: $text"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 a 1e-18} [string tolower $suffix]]
    return [expr {$value*$scale}]
}

# Total capacitance of every capacitor that touches a net inside one subcircuit, in farads
proc wiring::net_capacitance {text subckt net} {
    set inside 0
    set found 0
    set total 0.0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$subckt\\s" $line]} {
            set inside 1
            set found 1
            continue
        }
        if {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
            continue
        }
        if {$inside && [regexp -nocase {^\s*(c\S*)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> name a b value]} {
            if {[string tolower $a] eq $net || [string tolower $b] eq $net} {
                set total [expr {$total + [number $value]}]
            }
        }
    }
    if {!$found} {
        error "netlist holds no subcircuit $subckt"
    }
    return $total
}

# Capacitance that the macro adds on a net between blocks: the macro's less each block's own
proc wiring::route {text net blocks} {
    set route [net_capacitance $text irinc $net]
    foreach block $blocks {
        set route [expr {$route - [net_capacitance $text $block $net]}]
    }
    return [expr {max(0.0, $route)}]
}
