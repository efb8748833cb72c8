# Run every unit test

set root [file normalize [file join [file dirname [info script]] ..]]
set passed 0
set failed 0
foreach test [lsort [glob [file join $root tests * test_*.tcl]]] {
    puts "running [file tail $test]"
    set status [catch {exec tclsh $test 2>@1} output]
    puts $output
    set last [lindex [split [string trim $output] \n] end]
    if {![regexp {^(\d+) passed, (\d+) failed$} $last -> test_passed test_failed]} {
        puts "FAIL: [file tail $test] ended without a count"
        incr failed
        continue
    }
    incr passed $test_passed
    incr failed $test_failed
    if {$status != 0 && $test_failed == 0} {
        puts "FAIL: [file tail $test] exited non-zero"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
