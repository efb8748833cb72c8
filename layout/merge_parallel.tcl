#!/usr/bin/env tclsh
# Parallel finger merge of the extracted core

# Magic writes every finger of a drawn transistor as its own instance, which
# made the macro benches four times slower than one instance a device. Fingers
# that share all four nets, model and geometry are written back as one instance
# with m, which ngspice and the kit's mismatch model treat as that many in
# parallel. Capacitors, resistors and every other line pass unchanged.

namespace eval merge {}

# Value of a parameter, or 0 where the extractor left it out
proc merge::value {values name} {
    if {[dict exists $values $name]} {
        return [dict get $values $name]
    }
    return 0
}

# Read a netlist and join its continuation lines
proc merge::read_lines {path} {
    if {![file readable $path]} {
        error "no netlist at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            if {[llength $lines] == 0} {
                error "continuation line with nothing before it: $line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Split NAME=VALUE words into a dictionary
proc merge::parameters {words line} {
    set values [dict create]
    foreach word $words {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> name value]} {
            error "unreadable parameter '$word' in: $line"
        }
        dict set values [string tolower $name] $value
    }
    return $values
}

# Merge the fingers of every MOS instance in the netlist text
proc merge::merge {lines} {
    set order {}
    set groups [dict create]
    set kept {}
    set subckt_at -1
    set fingers 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {[string match x* $first] && [string match -nocase *mos* [lindex $words 5]]} {
            lassign $words - drain gate source bulk model
            set values [parameters [lrange $words 6 end] $line]
            set count 1
            if {[dict exists $values m]} {
                set count [dict get $values m]
                if {![string is integer -strict $count] || $count < 1} {
                    error "multiplier that is not a whole number: $line"
                }
                dict unset values m
            }

            # the drain and source of a finger alternate, so order the two sides
            set side_a [list $drain [value $values ad] [value $values pd]]
            set side_b [list $source [value $values as] [value $values ps]]
            if {[lsort [list $side_a $side_b]] ne [list $side_a $side_b]} {
                lassign [list $side_b $side_a] side_a side_b
            }
            dict unset values ad
            dict unset values pd
            dict unset values as
            dict unset values ps
            set rest {}
            foreach name [lsort [dict keys $values]] {
                lappend rest $name [dict get $values $name]
            }
            set key [list $model $gate $bulk $side_a $side_b $rest]
            if {![dict exists $groups $key]} {
                lappend order $key
                dict set groups $key 0
            }
            dict incr groups $key $count
            incr fingers $count
            continue
        }
        if {$first ne "" && ![regexp {^[*.xcrl]} $first]} {
            error "unexpected netlist line: $line"
        }
        if {[string match .subckt* $first]} {
            if {$subckt_at >= 0} {
                error "more than one subcircuit in the netlist"
            }
            set subckt_at [llength $kept]
        }
        lappend kept $line
    }
    if {$subckt_at < 0} {
        error "the netlist has no subcircuit"
    }
    if {[llength $order] == 0} {
        error "the netlist has no transistors"
    }

    # write one instance a group after the subcircuit line
    set merged {}
    set index 0
    set written 0
    foreach key $order {
        lassign $key model gate bulk side_a side_b rest
        lassign $side_a drain ad pd
        lassign $side_b source as ps
        set count [dict get $groups $key]
        incr index
        incr written $count
        set line "XM$index $drain $gate $source $bulk $model ad=$ad pd=$pd as=$as ps=$ps"
        foreach {name value} $rest {
            append line " $name=$value"
        }
        lappend merged "$line m=$count"
    }
    if {$written != $fingers} {
        error "merged $written fingers of $fingers"
    }
    set result [concat [lrange $kept 0 $subckt_at] $merged [lrange $kept [expr {$subckt_at + 1}] end]]
    return [list $result $fingers [llength $order]]
}

# Command line: merge_parallel.tcl IN OUT
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: merge_parallel.tcl EXTRACTED.spice MERGED.spice"
        exit 2
    }
    lassign $argv input output
    if {[catch {merge::merge [merge::read_lines $input]} result]} {
        puts stderr "merge_parallel: $result"
        exit 1
    }
    lassign $result lines fingers devices
    set handle [open $output w]
    puts $handle "* Generated by layout/merge_parallel.tcl from $input (make extract); do not edit."
    puts $handle [join $lines \n]
    close $handle
    puts "merge_parallel: $fingers transistor fingers written as $devices instances in $output"
}
