# Output amplitude measurements

namespace eval measure {}

# Parse "condition TEMP VDD outp A outn B differential D pin P" lines
proc measure::parse_conditions {text count} {
    set conditions {}
    foreach line [split $text \n] {
        if {![regexp {^\s*condition\s} $line]} {
            continue
        }
        set fields [regexp -inline -all {\S+} $line]
        if {[llength $fields] != 11} {
            error "ngspice printed a condition line that cannot be read: $line"
        }
        lassign $fields - temp vdd - outp - outn - differential - pin
        foreach value [list $temp $vdd $outp $outn $differential $pin] {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "ngspice printed a value that is not a number: $line"
            }
        }
        if {$outp <= 0 || $outn <= 0 || $pin <= 0} {
            error "ngspice printed a zero amplitude: $line"
        }
        lappend conditions [dict create temp $temp vdd $vdd outp $outp outn $outn \
            differential $differential pin $pin]
    }
    if {[llength $conditions] != $count} {
        error "ngspice printed [llength $conditions] of $count conditions"
    }
    return $conditions
}

# Imbalance magnitude of one condition in dB
proc measure::imbalance_db {condition} {
    expr {abs(20.0*log10([dict get $condition outp]/[dict get $condition outn]))}
}

# Worst imbalance over conditions
proc measure::worst_imbalance_db {conditions} {
    if {[llength $conditions] == 0} {
        error "no conditions to judge"
    }
    set worst 0.0
    foreach condition $conditions {
        set worst [expr {max($worst, [imbalance_db $condition])}]
    }
    return $worst
}

# Differential gain from the pin in dB
proc measure::gain_db {condition} {
    expr {20.0*log10([dict get $condition differential]/[dict get $condition pin])}
}
