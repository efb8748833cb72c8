#!/usr/bin/env tclsh
# Shortest benches at the crossings of the specification's ranges

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config benches/crossings.toml

# crossing, corner and extra settings
set crossings {
    slow_cold        ss_cold {}
    slow_cold_high   ss_cold {--at vdd=1.32}
    fast_hot_low     ff_cold {--at temp=85 --at vdd=1.08}
    slow_passives_bcs ss_bcs {}
    fast_passives_wcs ff_wcs {}
}
# block and its shortest bench
set benches {
    core ac
    bias startup
    test_path detector
}

set failures 0
file mkdir build/crossings
set summary [open build/crossings/summary.txt w]
foreach {crossing corner extra} $crossings {
    foreach {block bench} $benches {
        puts "crossings: $block ($bench) at $crossing"
        set status [catch {exec signoff sim $config $bench --corner $corner {*}$extra 2>@1} output]
        set lines [lsearch -all -inline -regexp [split $output \n] "^$bench |^row "]
        if {$status != 0} {
            incr failures
            lappend lines "exit status $status"
        }
        puts $summary "$crossing $block: [join $lines { | }]"
        puts [join $lines \n]
    }
}
close $summary
puts "crossings: results in build/crossings/summary.txt, $failures runs failed"
