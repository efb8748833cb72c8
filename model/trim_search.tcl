#!/usr/bin/env tclsh
# Trim search on the model

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model harness.tcl]
source [file join $root model fit.tcl]
source [file join $root tester procedure.tcl]
source [file join $root tester typical.tcl]

set build [file join $root build model-trim]
if {[llength $argv] > 1} {
    puts stderr "usage: trim_search.tcl ?build folder?"
    exit 2
} elseif {[llength $argv] == 1} {
    set build [file normalize [lindex $argv 0]]
}
set typical_parameters [file join $root tests cases model_tt.params]
set case_file [file join $root tests cases model_trim_cases.tcl]

set tone_hz 1e9
set tone_open_circuit 0.632
set code_wait_ns 1000
set on_wait_ns 50
set read_ns 10
set fall_taus 10
set sweep_amplitude 1e-3
set sweep_ns 20
set tie_db 0.02

# Write the typical parameters with a case's overrides, and return the scalar parameters
proc write_parameters {path overrides} {
    global typical_parameters
    if {![file exists $typical_parameters]} {
        error "parameter file $typical_parameters is missing"
    }
    set handle [open $typical_parameters]
    set text [read $handle]
    close $handle

    set used [dict create]
    set lines [list "# [file tail $typical_parameters] with overrides $overrides"]
    set scalars [dict create]
    foreach line [split $text \n] {
        set words [regexp -inline -all {\S+} [lindex [split $line #] 0]]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] ni {2 3}} {
            error "$typical_parameters: a line cannot be read: $line"
        }
        set name [lindex $words 0]
        set value [fit::number [lindex $words end] "$typical_parameters, $name"]
        if {[dict exists $overrides $name]} {
            set override [dict get $overrides $name]
            dict set used $name 1
            if {[llength $override] == 2 && [lindex $override 0] eq "factor"} {
                set value [expr {$value*[fit::number [lindex $override 1] "factor of $name"]}]
            } elseif {[llength $words] == 2 && [llength $override] == 1} {
                set value [fit::number $override "override of $name"]
            } else {
                error "override '$override' of $name cannot be applied"
            }
        }
        lset words end $value
        if {[llength $words] == 2} {
            dict set scalars $name $value
        }
        lappend lines [join $words " "]
    }
    foreach name [dict keys $overrides] {
        if {![dict exists $used $name]} {
            error "override of $name, which $typical_parameters does not hold"
        }
    }

    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $scalars
}

# Send a command and keep count of the model's time
proc model {line} {
    global session
    set verb [lindex $line 0]
    if {$verb in {wait measure}} {
        dict set session ns [expr {[dict get $session ns] + [lindex $line 1]}]
    }
    return [harness::command [dict get $session channel] $line]
}

# Read the detectors for the tester procedure, with the model running on from one read to the next
proc read_model {code tone} {
    global session tone_hz code_wait_ns on_wait_ns read_ns
    if {$code != [dict get $session code]} {
        model "trim $code"
        model "wait $code_wait_ns"
        dict set session code $code
    }
    if {$tone eq "on"} {
        model "test [dict get $session test_amplitude] $tone_hz"
        model "wait $on_wait_ns"
    } else {
        model "test 0 $tone_hz"
        model "wait [dict get $session fall_ns]"
    }
    set measured [model "measure $read_ns $tone_hz"]
    set reading [dict create]
    foreach name {detp detn detr} {
        dict set reading $name [dict get $measured $name]
    }
    dict lappend session reads [list $code $tone $reading [dict get $session ns]]
    return $reading
}

# Measure the imbalance at every code in normal mode, small tone, noise off
proc sweep_codes {} {
    global tone_hz sweep_amplitude sweep_ns code_wait_ns
    model "test_en 0"
    model "test 0 $tone_hz"
    model "noise 0"
    model "rf $sweep_amplitude $tone_hz"
    set imbalances {}
    for {set code 0} {$code < 16} {incr code} {
        model "trim $code"
        model "wait $code_wait_ns"
        set measured [model "measure $sweep_ns $tone_hz"]
        set outp [fit::magnitude [harness::phasor $measured outp]]
        set outn [fit::magnitude [harness::phasor $measured outn]]
        lappend imbalances [expr {20*log10($outp/$outn)}]
    }
    return $imbalances
}

# Check a case's keys before it runs
proc check_case {case} {
    if {[llength $case] % 2 != 0} {
        error "a case is not a dict: $case"
    }
    foreach key {name overrides expect} {
        if {![dict exists $case $key]} {
            error "a case has no $key: $case"
        }
    }
    foreach key [dict keys $case] {
        if {$key ni {name overrides expect window balance miss}} {
            error "case [dict get $case name] has an unknown key $key"
        }
    }
    set expect [dict get $case expect]
    if {$expect ne "least" && !([llength $expect] == 2 && [lindex $expect 0] eq "reject"
            && [lindex $expect 1] in {1 2 3 4 5})} {
        error "case [dict get $case name] expects '$expect', neither least nor reject STEP"
    }
    if {[dict exists $case balance] && [dict get $case balance] ni {above below}} {
        error "case [dict get $case name] has balance '[dict get $case balance]', neither above nor below"
    }
}

# Run one case and return the problems found
proc run_case {case seed} {
    global build program session typical_rises typical_injection_ratio tone_open_circuit fall_taus tie_db
    set name [dict get $case name]
    set parameters [file join $build $name.params]
    set scalars [write_parameters $parameters [dict get $case overrides]]
    foreach key {testin_ratio det_tau} {
        if {![dict exists $scalars $key]} {
            error "$parameters has no $key"
        }
    }
    set fall_ns [expr {int(ceil($fall_taus*[dict get $scalars det_tau]*1e9))}]

    # run the tester's procedure in test mode with the model's noise on
    set session [dict create channel [harness::start $program $parameters $seed] code -1 ns 0 reads {} \
        test_amplitude [expr {$tone_open_circuit*[dict get $scalars testin_ratio]}] fall_ns $fall_ns]
    model "test_en 1"
    model "noise 1"
    set result [procedure::run read_model $typical_rises $typical_injection_ratio]
    set test_us [expr {[dict get $session ns]*1e-3}]
    set reads [dict get $session reads]

    # find the model's own balance
    set imbalances [sweep_codes]
    harness::stop [dict get $session channel]
    set least_code [fit::least_index $imbalances]
    set least_db [lindex $imbalances $least_code]
    puts "model: imbalance against code (dB) [join [lmap value $imbalances {format %+.3f $value}]]"
    puts [format "model: least imbalance at code %d, %+.3f dB" $least_code $least_db]

    set verdict [dict get $result verdict]
    set reason [dict get $result reason]
    set summary "[dict get $result reads] reads in [format %.2f $test_us] us, $verdict"
    if {$verdict ne "pass"} {
        append summary " ($reason)"
    }
    if {[dict exists $result code]} {
        append summary [format ", code %d residual %+.3f dB" [dict get $result code] [dict get $result residual_db]]
    }
    puts "tester: $summary"

    # compare the baselines at the start and the end of the test
    lassign [lindex $reads 0] - - first_baseline
    lassign [lindex $reads end] - end_tone end_baseline
    if {$end_tone eq "off" && [llength $reads] > 2} {
        foreach detector {detp detn detr} {
            puts [format "tester: %s baseline moved %.4f mV over the test, tolerance %.4f mV" $detector \
                [expr {1e3*([dict get $end_baseline $detector] - [dict get $first_baseline $detector])}] \
                [expr {1e3*$procedure::baseline_tolerance*[dict get $typical_rises $detector]}]]
        }
    }

    set problems {}
    set expect [dict get $case expect]
    if {$expect eq "least"} {
        if {$verdict ne "pass"} {
            lappend problems "rejected ($reason) where code $least_code was due"
        } else {
            set chosen [dict get $result code]
            set chosen_db [lindex $imbalances $chosen]
            set excess [expr {abs($chosen_db) - abs($least_db)}]
            if {$chosen != $least_code && $excess <= $tie_db} {
                puts [format "model: code %d chosen, %+.3f dB, within %.2f dB of code %d, accepted" \
                    $chosen $chosen_db $tie_db $least_code]
            } elseif {$chosen != $least_code} {
                lappend problems [format "code %d chosen (%+.3f dB) where code %d (%+.3f dB) was due" \
                    $chosen $chosen_db $least_code $least_db]
            }
        }
    } else {
        set step [lindex $expect 1]
        if {$verdict ne "reject"} {
            lappend problems "passed where a rejection at step $step was due"
        } elseif {![string match "step $step:*" $reason]} {
            lappend problems "rejected at the wrong step ($reason) where step $step was due"
        }
    }

    # check the rises at code 8 against the tester's window
    if {[dict exists $case window] && [dict get $case window]} {
        lassign [lindex $reads 0] baseline_code baseline_tone baseline
        lassign [lindex $reads 1] rise_code rise_tone reading
        if {"$baseline_code $baseline_tone $rise_code $rise_tone" ne "8 off 8 on"} {
            error "the tester's first reads were not code 8 off and on"
        }
        set rises [procedure::rises $baseline $reading]
        foreach detector {detp detn detr} {
            set rise [dict get $rises $detector]
            if {$rise > 0} {
                puts [format "tester: %s rise at code 8 is %+.2f dB from typical" $detector \
                    [expr {10*log10($rise/[dict get $typical_rises $detector])}]]
            }
        }
        set problem [procedure::check_window $rises $typical_rises]
        if {$problem ne ""} {
            lappend problems "rises at code 8 outside the window ($problem)"
        }
    }

    # check that the model balances outside the code range
    if {[dict exists $case balance]} {
        set side [dict get $case balance]
        foreach value $imbalances {
            if {($side eq "above" && $value <= 0) || ($side eq "below" && $value >= 0)} {
                lappend problems "the model balances inside 0..15, not $side the range"
                break
            }
        }
    }
    return $problems
}

# Read the cases
if {![file exists $case_file]} {
    puts stderr "error: case file $case_file is missing"
    exit 1
}
if {[catch {
    source $case_file
    if {![info exists model_trim_cases] || [llength $model_trim_cases] == 0} {
        error "$case_file defines no model_trim_cases"
    }
    foreach case $model_trim_cases {
        check_case $case
    }
} message]} {
    puts stderr "error: $message"
    exit 1
}

# Build the harness once for every case
set started [clock milliseconds]
if {[catch {set program [harness::build $build]} message]} {
    puts stderr "error: $message"
    exit 1
}
puts [format "model: harness built in %.1f s" [expr {([clock milliseconds] - $started)/1000.0}]]

# Run the cases
set passed 0
set failed 0
set missed 0
set seed 0
foreach case $model_trim_cases {
    set name [dict get $case name]
    incr seed
    puts "case $name: overrides {[dict get $case overrides]}, expects [dict get $case expect], seed $seed"
    if {[catch {run_case $case $seed} problems]} {
        if {[info exists session] && [dict exists $session channel]} {
            catch {close [dict get $session channel]}
        }
        puts "FAIL $name: error: $problems"
        incr failed
    } elseif {[llength $problems] == 0} {
        if {[dict exists $case miss]} {
            puts "PASS $name (listed as a miss, which no longer misses: [dict get $case miss])"
        } else {
            puts "PASS $name"
        }
        incr passed
    } elseif {[dict exists $case miss]} {
        puts "MISS $name: [join $problems {; }] (listed: [dict get $case miss])"
        incr missed
    } else {
        puts "FAIL $name: [join $problems {; }]"
        incr failed
    }
    unset -nocomplain session
}

puts [format "model: trim search took %.1f s" [expr {([clock milliseconds] - $started)/1000.0}]]
puts "$missed listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
