# Tests of the antenna report reader

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout antenna.tcl]
source [file join $root tests check.tcl]

proc case {name} { return [file join $::root tests cases $name] }

# a clean report counts nothing
lassign [antenna::count [case antenna_clean.lyrdb]] total counts
puts "clean: $total $counts"
check "a clean report has no violation" {$total == 0 && [dict size $counts] == 0}

# three violations under two rules, counted by rule
lassign [antenna::count [case antenna_violations.lyrdb]] total counts
puts "violations: $total $counts"
check "three violations counted" {$total == 3}
check "two under Ant.b_Metal1" {[dict get $counts Ant.b_Metal1] == 2}
check "one under Ant.b_Metal2" {[dict get $counts Ant.b_Metal2] == 1}

# the reader run as a command fails on violations and passes a clean report
check "the command fails on violations" {[catch {exec tclsh [file join $root layout antenna.tcl] [case antenna_violations.lyrdb]}] == 1}
check "the command passes a clean report" {[catch {exec tclsh [file join $root layout antenna.tcl] [case antenna_clean.lyrdb]}] == 0}

# bad inputs fail
foreach {name file} {
    "a missing report" antenna_missing.lyrdb
    "a report cut short" antenna_truncated.lyrdb
    "a report that names no antenna rule" antenna_no_rules.lyrdb
    "an item without a rule" antenna_item_without_rule.lyrdb
} {
    check "$name fails" {[catch {antenna::count [case $file]}] == 1}
}
check "a missing report fails the command" {[catch {exec tclsh [file join $root layout antenna.tcl] [case antenna_missing.lyrdb]}] == 1}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
