# Tests of the finger merge of the extracted core

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout merge_parallel.tcl]
source [file join $root tests check.tcl]

set case [file join $root tests cases merge_fingers.spice]

# return the merged instances as sorted "nets m" strings
proc instances {lines} {
    set found {}
    foreach line $lines {
        if {[regexp {^XM\d+ (\S+) (\S+) (\S+) (\S+) \S+ ad=(\S+) .* m=(\d+)$} $line -> d g s b ad m]} {
            lappend found "[lsort [list $d $s]] $g $b $ad m=$m"
        }
    }
    return [lsort $found]
}

# known answer: three equal fingers, one edge finger, a two-and-one PMOS with swapped ends, one other gate
lassign [merge::merge [merge::read_lines $case]] lines fingers devices
set found [instances $lines]
puts "merged: $found"
check "eight fingers read" {$fingers == 8}
check "four instances written" {$devices == 4 && [llength $found] == 4}
check "three equal NMOS fingers give m=3" {"a mid g vss 1p m=3" in $found}
check "the edge finger stays apart" {"a mid g vss 1.8p m=1" in $found || "a mid g vss 1p m=1" in $found}
check "an input M=2 and a swapped finger give m=3" {"b vdd vss vdd 1p m=3" in $found}
check "another gate stays apart" {"b vdd g vdd 1p m=1" in $found}
check "the other elements pass unchanged" {[llength [lsearch -all -regexp $lines {^(C\d|X7 |Rfloat0 )}]] == 4}
check "the devices follow the subcircuit line" {[string match .subckt* [lindex $lines 1]] && [string match XM1* [lindex $lines 2]]}

# the same lines in the opposite order give the same instances
set reversed [lreverse [merge::read_lines $case]]
set body [lsearch -all -inline -regexp $reversed {^X}]
set ordered [concat [lrange [merge::read_lines $case] 0 1] $body {.ends}]
lassign [merge::merge $ordered] lines_reversed
check "order of the fingers does not matter" {[instances $lines_reversed] eq $found}

# bad inputs
foreach {name pattern} {
    merge_garbled.spice "*unreadable parameter*"
    merge_no_subckt.spice "*no subcircuit*"
    missing.spice "*no netlist*"
} {
    set status [catch {merge::merge [merge::read_lines [file join $root tests cases $name]]} message]
    check "$name fails with a clear message" {$status == 1 && [string match $pattern $message]}
}
set status [catch {merge::merge [list ".subckt x a" "X0 a b c d sg13_lv_nmos w=1u m=0" ".ends"]} message]
check "a zero multiplier fails" {$status == 1 && [string match "*whole number*" $message]}
set status [catch {merge::merge [list ".subckt x a" "Q0 a b c npn" ".ends"]} message]
check "an unknown element fails" {$status == 1 && [string match "*unexpected*" $message]}

finish
