# Antenna report of the kit's KLayout deck

namespace eval antenna {}

# Count the violations in a KLayout report database, by rule. A report that can't be
# read, is cut short or names no antenna rule is an error, never a clean result.
proc antenna::count {path} {
    if {![file readable $path]} {
        error "antenna report not found: $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {</report-database>\s*$} $text]} {
        error "antenna report is cut short: $path"
    }
    set rules [regexp -all -inline {<category>\s*<name>(Ant\.[^<]+)</name>} $text]
    if {[llength $rules] == 0} {
        error "antenna report names no antenna rule: $path"
    }
    if {![regexp {<items>(.*)</items>} $text -> items]} {
        if {[regexp {<items/>} $text]} {
            set items ""
        } else {
            error "antenna report has no item list: $path"
        }
    }
    set counts [dict create]
    foreach {item category} [regexp -all -inline {<item>.*?<category>'?([^<']+)'?</category>.*?</item>} $items] {
        dict incr counts $category
    }
    set total [regexp -all {<item>} $items]
    if {$total != [tcl::mathop::+ 0 {*}[dict values $counts]]} {
        error "antenna report has items without a rule: $path"
    }
    return [list $total $counts]
}

# print the count and fail on any violation
if {[info exists argv0] && [file tail $argv0] eq "antenna.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh layout/antenna.tcl REPORT.lyrdb"
        exit 2
    }
    if {[catch {antenna::count [lindex $argv 0]} result]} {
        puts stderr "antenna: $result"
        exit 1
    }
    lassign $result total counts
    dict for {rule number} $counts {
        puts "antenna: $rule $number"
    }
    puts "antenna: $total violations"
    exit [expr {$total > 0}]
}
