# Test counting shared by the unit tests

set passed 0
set failed 0

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        puts "pass: $name"
    } else {
        incr failed
        puts "FAIL: $name"
    }
}

# compare a figure, which may be missing or garbled, with its known answer
proc near {value expected tolerance} {
    if {![string is double -strict $value]} {
        return 0
    }
    expr {abs($value - $expected) <= $tolerance}
}

# read a test input from tests/cases
proc read_case {name} {
    global root
    set handle [open [file join $root tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# write a test input into a folder and return its path
proc write_case {folder name text} {
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# print the count and exit non-zero on any failure
proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
