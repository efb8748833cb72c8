# Model parameter files

namespace eval parameters {
    variable format 2
    # scalars that every file holds, and the tables of 16 codes
    variable scalars {SUPPLY CG_GAIN CG_POLE_HZ CG_VSAT OUTP_DC GATE_TAU PIN_NOISE INJECT_GAIN TAP_GAIN
        DET_BASE_P DET_BASE_N DET_BASE_R DET_SLOPE_P DET_SLOPE_N DET_SLOPE_R DET_TAU DET_DRIFT WAKE_TIME
        PIN_OVER_SOURCE TESTIN_RATIO}
    variable tables {CS_GAIN CS_POLE_HZ CS_VSAT OUTN_DC}
}

# Names of every real parameter, tables expanded by code
proc parameters::names {} {
    variable scalars
    variable tables
    set result $scalars
    foreach table $tables {
        for {set code 0} {$code < 16} {incr code} {
            lappend result [format %s_%02d $table $code]
        }
    }
    return $result
}

# Write a SystemVerilog include of the values, a dict of NAME value, under comment lines
proc parameters::write {path comments corner values} {
    variable format
    set text ""
    foreach line $comments {
        append text "// $line\n"
    }
    append text "localparam int IRINC_FORMAT = $format;\n"
    append text "localparam CORNER = \"$corner\";\n"
    foreach name [names] {
        if {![dict exists $values $name]} {
            error "model parameters for $path lack $name"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "model parameter $name is not a number: $value"
        }
        append text [format "localparam real %s = %.10e;\n" $name $value]
    }
    foreach name [dict keys $values] {
        if {$name ni [names]} {
            error "model parameter $name is not one that the model reads"
        }
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Read a parameter file back: the corner and a dict of NAME value
proc parameters::read {path} {
    variable format
    if {![file exists $path]} {
        error "model parameter file $path is missing"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    set values [dict create]
    set corner ""
    set seen_format ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match "//*" $line]} {
            continue
        }
        if {[regexp {^localparam int IRINC_FORMAT = (\d+);$} $line -> seen_format]} {
            continue
        }
        if {[regexp {^localparam CORNER = "(\w+)";$} $line -> corner]} {
            continue
        }
        if {![regexp {^localparam real ([A-Z0-9_]+) = (\S+);$} $line -> name value]
                || ![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$path line $number cannot be read: $line"
        }
        if {[dict exists $values $name]} {
            error "$path line $number: $name appears twice"
        }
        dict set values $name [expr {double($value)}]
    }
    if {$seen_format ne $format} {
        error "$path has format '$seen_format', not $format"
    }
    if {$corner eq ""} {
        error "$path names no corner"
    }
    foreach name [names] {
        if {![dict exists $values $name]} {
            error "$path has no $name"
        }
    }
    return [dict create corner $corner values $values]
}
