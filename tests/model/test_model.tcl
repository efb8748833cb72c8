# Tests of the Irinc model against its own equations

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root model fit.tcl]
source [file join $root model harness.tcl]
source [file join $root model parameters.tcl]

source [file join $root tests check.tcl]

proc db {ratio} {
    return [expr {20.0*log10($ratio)}]
}

set work [file join $root build model-tests]
set started [clock milliseconds]

# round-number parameters, with cs_vsat at code 4 interpolated to 1.0 V between codes 0 and 8
set scalars [dict create cg_gain 4.0 cg_pole_hz 2e9 cg_vsat 1.0 outp_dc 0.9 \
    gate_tau 100e-9 pin_noise 1e-18 pin_over_source 0.5 inject_gain 0.02 tap_gain 0.1 \
    testin_ratio 1.0 det_base_p 0.4 det_slope_p 5.0 det_base_n 0.41 det_slope_n 4.0 \
    det_base_r 0.42 det_slope_r 3.0 det_tau 5e-9 det_drift 0]
set cs_vsat_table {0 1.2 8 0.8 15 0.5}

proc cs_gain {code} {
    return [expr {3.0 + 0.1*$code}]
}
proc cs_pole_hz {code} {
    return [expr {1.5e9 + 0.05e9*$code}]
}
proc outn_dc {code} {
    return [expr {0.9 - 0.01*$code}]
}

# round-number parameters as the model bench writes them
proc round_values {} {
    global scalars cs_vsat_table
    set values [dict create SUPPLY 1.2 WAKE_TIME 0.2e-6]
    dict for {name value} $scalars {
        dict set values [string toupper $name] $value
    }
    for {set code 0} {$code < 16} {incr code} {
        dict set values [format CS_GAIN_%02d $code] [cs_gain $code]
        dict set values [format CS_POLE_HZ_%02d $code] [cs_pole_hz $code]
        dict set values [format OUTN_DC_%02d $code] [outn_dc $code]
        foreach {low high} {0 8 8 15} {
            if {$code >= $low && $code <= $high} {
                set vsat_low [dict get $cs_vsat_table $low]
                set vsat_high [dict get $cs_vsat_table $high]
                set vsat [expr {$vsat_low + ($vsat_high - $vsat_low)*($code - $low)/double($high - $low)}]
            }
        }
        dict set values [format CS_VSAT_%02d $code] $vsat
    }
    return $values
}

set parameters [file join $work round irinc_round.svh]
file mkdir [file join $work round]
parameters::write $parameters {"Irinc model parameters in round numbers"} round [round_values]

# build the harness on them
if {[catch {harness::build [file join $work round] $parameters} program]} {
    puts "model: $program"
    check "the harness builds" {0}
    finish
}
puts "model: harness built in [expr {([clock milliseconds] - $started)/1000.0}] s"

# small-signal paths at 1 GHz
set tone_hz 1e9
proc cg_path {} {
    global scalars tone_hz
    set gain [dict get $scalars cg_gain]
    set x [expr {$tone_hz/[dict get $scalars cg_pole_hz]}]
    return [list [expr {$gain/(1.0 + $x*$x)}] [expr {-$gain*$x/(1.0 + $x*$x)}]]
}
proc cs_path {code} {
    global tone_hz
    set gain [cs_gain $code]
    set x [expr {$tone_hz/[cs_pole_hz $code]}]
    return [list [expr {-$gain/(1.0 + $x*$x)}] [expr {$gain*$x/(1.0 + $x*$x)}]]
}

set seed 3
set channel [harness::start $program $seed]
proc run {line} {
    global channel
    return [harness::command $channel $line]
}

# one 20 ns lock-in window, outputs over the drive
proc gains {amplitude} {
    global tone_hz
    set measured [run "measure 20 $tone_hz"]
    set outp [harness::phasor $measured outp]
    set outn [harness::phasor $measured outn]
    return [dict create measured $measured \
        outp [list [expr {[lindex $outp 0]/$amplitude}] [expr {[lindex $outp 1]/$amplitude}]] \
        outn [list [expr {[lindex $outn 0]/$amplitude}] [expr {[lindex $outn 1]/$amplitude}]]]
}

# gain at codes 0, 8 and 15 with 1 mV at the pin
run "noise 0"
run "rf 0.001 $tone_hz"
foreach code {0 15 8} {
    puts "case: gain at code $code"
    run "trim $code"
    run "wait 2000"
    set result [gains 0.001]
    set outp [dict get $result outp]
    set outn [dict get $result outn]
    set expected_differential [fit::magnitude [fit::difference [cg_path] [cs_path $code]]]
    set differential [fit::magnitude [fit::difference $outp $outn]]
    puts [format "model: code %d, OUTP %.4f, OUTN %.4f, differential %.4f" $code \
        [fit::magnitude $outp] [fit::magnitude $outn] $differential]
    check "code $code differential gain [format %.3f [db $expected_differential]] dB" \
        {[near [db $differential] [db $expected_differential] 0.01]}
    check "code $code OUTP gain within 0.01 dB" {[near [db [fit::magnitude $outp]] [db [fit::magnitude [cg_path]]] 0.01]}
    check "code $code OUTN gain within 0.01 dB" {[near [db [fit::magnitude $outn]] [db [fit::magnitude [cs_path $code]]] 0.01]}
    set measured [dict get $result measured]
    check "code $code OUTN level [outn_dc $code] V" {[near [dict get $measured outn_dc] [outn_dc $code] 1e-6]}
}
check "OUTP level 0.9 V" {[near [dict get $measured outp_dc] 0.9 1e-6]}
check "detectors at 0 with TEST_EN low and a tone on" \
    {[dict get $measured detp] == 0.0 && [dict get $measured detn] == 0.0 && [dict get $measured detr] == 0.0}

# signs at code 8
puts "case: path signs"
set relative [fit::phase_deg [fit::ratio $outn $outp]]
set expected_relative [fit::phase_deg [fit::ratio [cs_path 8] [cg_path]]]
puts [format "model: OUTP %.2f degrees, OUTN %.2f degrees, OUTN against OUTP %.2f degrees" \
    [fit::phase_deg $outp] [fit::phase_deg $outn] $relative]
check "OUTP lags RFIN by less than 90 degrees" {[fit::phase_deg $outp] < 0.0 && [fit::phase_deg $outp] > -90.0}
check "OUTN inverted and lagging" {[fit::phase_deg $outn] > 90.0 && [fit::phase_deg $outn] < 180.0}
check "OUTN against OUTP [format %.2f $expected_relative] degrees" {[near $relative $expected_relative 0.05]}
check "OUTN passed as it is has no one-pole fit" {[catch {fit::one_pole $outn $tone_hz}] == 1}
set expected_phase [fit::phase_deg [cg_path]]
check "OUTP phase [format %.2f $expected_phase] degrees against RFIN" {[near [fit::phase_deg $outp] $expected_phase 0.5]}

# code changes 0 to 15 and back, in 5 ns windows over 6 gate_tau
set gate_tau [dict get $scalars gate_tau]
proc code_change {from to} {
    global tone_hz
    run "trim $from"
    run "wait 2000"
    run "trim $to"
    set times {}
    set levels {}
    set gains {}
    for {set k 0} {$k < 120} {incr k} {
        set measured [run "measure 5 $tone_hz"]
        lappend times [expr {($k + 0.5)*5e-9}]
        lappend levels [dict get $measured outn_dc]
        lappend gains [expr {[fit::magnitude [harness::phasor $measured outn]]/0.001}]
    }
    return [list $times $levels $gains]
}
set step [expr {1.0 - exp(-1.0)}]
foreach {from to} {0 15 15 0} {
    puts "case: OUTN level, code $from to $to"
    lassign [code_change $from $to] times levels
    set level_time [fit::crossing_time $times $levels 0.0 [expr {[outn_dc $from] + $step*([outn_dc $to] - [outn_dc $from])}]]
    set band [expr {0.01*abs([outn_dc $to] - [outn_dc $from])}]
    set settled [fit::settling_time $times $levels 0.0 [outn_dc $to] $band]
    puts "model: 63% at $level_time s, within 1% at $settled s"
    check "code $from to $to level 63% at gate_tau" {[near $level_time $gate_tau [expr {0.05*$gate_tau}]]}
    check "code $from to $to level within 1% at 4.61 gate_tau" {[near $settled [expr {log(100.0)*$gate_tau}] [expr {0.05*log(100.0)*$gate_tau}]]}
}

# The lock-in removes a mean but not a slope, so the moving OUTN level would leak into
# the gain. The gain is timed with the same level at every code.
set flat_values [round_values]
for {set code 0} {$code < 16} {incr code} {
    dict set flat_values [format OUTN_DC_%02d $code] 0.8
}
set flat_parameters [file join $work flat irinc_flat.svh]
file mkdir [file join $work flat]
parameters::write $flat_parameters {"Round numbers with one OUTN level"} round $flat_values
set main_channel $channel
set channel [harness::start [harness::build [file join $work flat] $flat_parameters] $seed]
run "noise 0"
run "rf 0.001 $tone_hz"
foreach {from to} {0 15 15 0} {
    puts "case: OUTN gain, code $from to $to"
    lassign [code_change $from $to] times levels gains
    set before [fit::magnitude [cs_path $from]]
    set after [fit::magnitude [cs_path $to]]
    set gain_time [fit::crossing_time $times $gains 0.0 [expr {$before + $step*($after - $before)}]]
    puts "model: 63% at $gain_time s"
    check "code $from to $to gain 63% at gate_tau" {[near $gain_time $gate_tau [expr {0.05*$gate_tau}]]}
}
harness::stop $channel
set channel $main_channel

# detectors, 10 mV on RFIN, then 0.25 V on TESTIN at 0.1 to the tap
puts "case: detectors"
run "trim 8"
run "wait 2000"
run "rf 0.01 $tone_hz"
run "test_en 1"
run "wait 200"
set measured [run "measure 20 $tone_hz"]
foreach {detector output slope base} {detp outp det_slope_p det_base_p detn outn det_slope_n det_base_n} {
    set peak [fit::magnitude [harness::phasor $measured $output]]
    set rise [expr {[dict get $measured $detector] - [dict get $scalars $base]}]
    set expected [expr {[dict get $scalars $slope]*$peak**2}]
    puts [format "model: %s rise %.5g V against %.5g V" $detector $rise $expected]
    check "$detector rise is $slope times the $output peak squared" {[near $rise $expected [expr {0.01*$expected}]]}
}
check "detr at its base without TESTIN" {[near [dict get $measured detr] [dict get $scalars det_base_r] 1e-9]}

run "rf 0 $tone_hz"
run "test 0.25 $tone_hz"
run "wait 200"
set measured [run "measure 20 $tone_hz"]
set rise [expr {[dict get $measured detr] - [dict get $scalars det_base_r]}]
set expected [expr {[dict get $scalars det_slope_r]*([dict get $scalars tap_gain]*0.25)**2}]
puts [format "model: detr rise %.5g V against %.5g V" $rise $expected]
check "detr rise is det_slope_r times the tap peak squared" {[near $rise $expected [expr {0.01*$expected}]]}

# TESTIN reaches the pin through inject_gain only in test mode
puts "case: test injection"
set injected [expr {[fit::magnitude [harness::phasor $measured outp]]/0.25/[fit::magnitude [cg_path]]}]
set injected_n [expr {[fit::magnitude [harness::phasor $measured outn]]/0.25/[fit::magnitude [cs_path 8]]}]
puts [format "model: TESTIN to the pin %.5f through OUTP, %.5f through OUTN" $injected $injected_n]
check "TESTIN reaches the pin at inject_gain through OUTP" {[near $injected 0.02 2e-5]}
check "TESTIN reaches the pin at inject_gain through OUTN" {[near $injected_n 0.02 2e-5]}
run "test_en 0"
run "wait 200"
set measured [run "measure 20 $tone_hz"]
check "no TESTIN at the outputs with TEST_EN low" \
    {[fit::magnitude [harness::phasor $measured outp]] < 1e-12 && [fit::magnitude [harness::phasor $measured outn]] < 1e-12}
check "detectors back at 0 with TEST_EN low" \
    {abs([dict get $measured detp]) < 1e-9 && abs([dict get $measured detn]) < 1e-9 && abs([dict get $measured detr]) < 1e-9}

# noise at code 8 in 2000 windows of 10 ns, seed 3, about 2.2% scatter
puts "case: noise density, 2000 windows"
run "test 0 $tone_hz"
run "noise 1"
run "wait 100"
set windows [dict create outp {} outn {} differential {}]
for {set k 0} {$k < 2000} {incr k} {
    set measured [run "measure 10 $tone_hz"]
    set outp [harness::phasor $measured outp]
    set outn [harness::phasor $measured outn]
    dict lappend windows outp $outp
    dict lappend windows outn $outn
    dict lappend windows differential [fit::difference $outp $outn]
}
set pin_noise [dict get $scalars pin_noise]
foreach {output path} [list outp [cg_path] outn [cs_path 8] differential [fit::difference [cg_path] [cs_path 8]]] {
    set density [fit::noise_density [dict get $windows $output] 10e-9]
    set expected [expr {$pin_noise*[fit::magnitude $path]**2}]
    puts [format "model: %s noise %.4g V^2/Hz against %.4g" $output $density $expected]
    check "$output noise is pin_noise times its gain squared within 10%" {[near $density $expected [expr {0.1*$expected}]]}
}
run "noise 0"

# tanh limits at code 4, where cs_vsat is 1.0 V, at u = 1 on the CG path
puts "case: compression at code 4"
run "trim 4"
run "wait 2000"
run "rf 0.001 $tone_hz"
run "wait 10"
set small [gains 0.001]
run "rf 0.25 $tone_hz"
run "wait 10"
set large [gains 0.25]
foreach {output gain vsat} [list outp [dict get $scalars cg_gain] [dict get $scalars cg_vsat] outn [cs_gain 4] 1.0] {
    set ratio [expr {[fit::magnitude [dict get $large $output]]/[fit::magnitude [dict get $small $output]]}]
    set expected [fit::tanh_ratio [expr {$gain*0.25/$vsat}]]
    set limit [fit::tanh_limit $gain 0.25 $ratio]
    puts [format "model: %s compresses to %.5f against %.5f, limit %.4f V" $output $ratio $expected $limit]
    check "$output compression [format %.3f [db $expected]] dB at 0.25 V" {[near [db $ratio] [db $expected] 0.01]}
    check "$output limit $vsat V recovered" {[near $limit $vsat [expr {0.01*$vsat}]]}
}

check "the model stops cleanly" {[catch {harness::stop $channel}] == 0}

# parameter files read back, and those that the reader must refuse
puts "case: parameter files read back"
set read_back [parameters::read $parameters]
check "the round file reads back as corner round" {[dict get $read_back corner] eq "round"}
check "CS_GAIN_07 reads back as 3.7" {[near [dict get $read_back values CS_GAIN_07] 3.7 1e-12]}
check "CS_POLE_HZ_15 above 2^31 reads back" {[near [dict get $read_back values CS_POLE_HZ_15] 2.25e9 1.0]}
check "every real is written with an exponent" {![regexp -line {^localparam real \w+ = -?\d+;$} [read [open $parameters]]]}
proc fails {script pattern} {
    set status [catch {uplevel 1 $script} message]
    expr {$status == 1 && [string match $pattern $message]}
}
set handle [open $parameters]
set good_text [read $handle]
close $handle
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
check "a missing file fails" {[fails {parameters::read [file join $work absent.svh]} "*is missing*"]}
foreach {name text pattern} [list \
    no_gate_tau [replace_line $good_text "localparam real GATE_TAU *" ""] "*has no GATE_TAU*" \
    letter_in_number [replace_line $good_text "localparam real CG_GAIN *" "localparam real CG_GAIN = 4.0x;"] "*cannot be read*" \
    nan_number [replace_line $good_text "localparam real CG_GAIN *" "localparam real CG_GAIN = nan;"] "*cannot be read*" \
    twice "${good_text}localparam real CG_GAIN = 4.0;\n" "*CG_GAIN appears twice*" \
    old_format [replace_line $good_text "localparam int IRINC_FORMAT *" "localparam int IRINC_FORMAT = 1;"] "*format*" \
    no_corner [replace_line $good_text "localparam CORNER *" ""] "*names no corner*" \
] {
    set path [write_case $work $name.svh $text]
    check "$name fails to read" {[fails {parameters::read $path} $pattern]}
}
set values [round_values]
dict unset values GATE_TAU
check "writing without GATE_TAU fails" {[fails {parameters::write [file join $work none.svh] {} round $values} "*lack GATE_TAU*"]}
set values [round_values]
dict set values CG_GIAN 4.0
check "writing an unknown name fails" {[fails {parameters::write [file join $work none.svh] {} round $values} "*CG_GIAN is not one*"]}
set values [round_values]
dict set values CG_GAIN nan
check "writing a NaN fails" {[fails {parameters::write [file join $work none.svh] {} round $values} "*not a number*"]}

puts "model: [expr {([clock milliseconds] - $started)/1000.0}] s with the build"
finish
