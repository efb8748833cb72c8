# Model testbench in Icarus and Verilator

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tests check.tcl]

set work [file join $root build simulator-tests]
file delete -force $work
file mkdir $work
set model [file join $root model irinc.sv]
set testbench [file join $root tests model irinc_tb.sv]
set parameters [file join $root model parameters irinc_tt.svh]

# Compile and run the testbench on a parameter file; returns {status output}
proc simulate {tool folder parameter_file} {
    global model testbench
    file mkdir $folder
    set include [file dirname $parameter_file]
    set define "IRINC_PARAMETERS=\"[file tail $parameter_file]\""
    if {$tool eq "icarus"} {
        set program [file join $folder irinc_tb.vvp]
        set compile [list iverilog -g2012 -I$include -D$define -o $program $model $testbench]
        set run [list vvp -n $program]
    } else {
        set program [file join $folder irinc_tb]
        set compile [list verilator --binary --timing -j 1 -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL \
            -Wno-UNUSEDPARAM -Wno-ZERODLY -I$include +define+$define --Mdir [file join $folder obj_dir] \
            --top-module irinc_tb -o $program $model $testbench]
        set run [list $program]
    }
    if {[catch {exec {*}$compile 2>@1} output]} {
        return [list compile $output]
    }
    if {[catch {exec {*}$run 2>@1} output]} {
        return [list run $output]
    }
    return [list ok $output]
}

if {![file exists $parameters]} {
    check "the tt parameter file exists" {0}
    finish
}
set handle [open $parameters]
set good_text [read $handle]
close $handle

# the testbench in each simulator
foreach tool {icarus verilator} {
    puts "case: testbench in $tool"
    set started [clock milliseconds]
    lassign [simulate $tool [file join $work $tool] $parameters] status output
    foreach line [split $output \n] {
        if {[regexp {^(pass|FAIL|tb):} $line]} {
            puts "  $line"
        }
    }
    puts [format "%s: %.1f s" $tool [expr {([clock milliseconds] - $started)/1000.0}]]
    set last [lindex [split [string trim $output] \n] end]
    if {$status eq "ok" && ![regexp {^(\d+) passed, (\d+) failed$} $last]} {
        set last [lindex [regexp -inline -line {^\d+ passed, \d+ failed$} $output] 0]
    }
    set counted [regexp {^(\d+) passed, (\d+) failed$} $last -> tool_passed tool_failed]
    if {!$counted} {
        puts [string range $output end-2000 end]
    }
    check "$tool runs the testbench to its count" {$status eq "ok" && $counted}
    if {$counted} {
        incr passed $tool_passed
        incr failed $tool_failed
        check "$tool testbench ran its cases" {$tool_passed >= ($tool eq "icarus" ? 30 : 9)}
    }
    if {$tool eq "icarus"} {
        check "icarus printed an error with its time for each X and Z" \
            {[llength [regexp -all -inline -line {^ERROR: .*irinc model: .* at \d+ ps} $output]] == 8}
    }
}

# parameter files that must stop the build
proc replace_line {text pattern replacement} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match $pattern $line]} {
            if {$replacement ne ""} {
                lappend lines $replacement
            }
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}
foreach {name text pattern} [list \
    missing "" "*absent.svh*" \
    no_gate_tau [replace_line $good_text "localparam real GATE_TAU *" ""] "*GATE_TAU*" \
    letter_in_number [replace_line $good_text "localparam real CG_GAIN *" "localparam real CG_GAIN = 4.0x;"] "*" \
    cut_short "[join [lrange [split $good_text \n] 0 40] \n]\n" "*CS_*" \
] {
    if {$name eq "missing"} {
        set path [file join $work absent.svh]
    } else {
        set path [write_case $work $name.svh $text]
    }
    foreach tool {icarus verilator} {
        puts "case: $name parameter file in $tool"
        lassign [simulate $tool [file join $work $name.$tool] $path] status output
        puts "  [lindex [split [string trim $output] \n] 0]"
        check "$name stops the $tool build" {$status eq "compile" && [string match $pattern $output]}
    }
}

# a file that compiles but holds a value out of range stops at time 0
set path [write_case $work zero_pole.svh [replace_line $good_text "localparam real CG_POLE_HZ *" "localparam real CG_POLE_HZ = 0.0;"]]
foreach tool {icarus verilator} {
    puts "case: zero pole in $tool"
    lassign [simulate $tool [file join $work zero_pole.$tool] $path] status output
    check "a zero pole stops the $tool run" {[string match "*out of range*" $output] && ![string match "*passed*" $output]}
}

finish
