# Tests of the output measurements

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tester measure.tcl]

source [file join $root tests check.tcl]

# known answers: OUTP 2 against OUTN 1 is 6.02 dB, gain 3 over 0.1 is 29.54 dB
set larger_p [dict create temp 27 vdd 1.2 outp 2.0 outn 1.0 differential 3.0 pin 0.1]
set larger_n [dict create temp 85 vdd 1.08 outp 1.0 outn 1.5 differential 2.5 pin 0.1]
check "imbalance 6.02 dB with OUTP larger" {[near [measure::imbalance_db $larger_p] 6.0206 0.001]}
check "imbalance 3.52 dB with OUTN larger" {[near [measure::imbalance_db $larger_n] 3.5218 0.001]}
check "worst of OUTP case first" {[near [measure::worst_imbalance_db [list $larger_p $larger_n]] 6.0206 0.001]}
check "worst of OUTP case last" {[near [measure::worst_imbalance_db [list $larger_n $larger_p]] 6.0206 0.001]}
check "gain 29.54 dB" {[near [measure::gain_db $larger_p] 29.5424 0.001]}
check "no conditions fails" {[catch {measure::worst_imbalance_db {}}] == 1}

# recorded ngspice output
set conditions [measure::parse_conditions [read_case outputs_good.log] 5]
check "five recorded conditions read" {[llength $conditions] == 5}
check "hot low-supply OUTN 2.08024 read"  {[near [dict get [lindex $conditions 3] outn] 2.08024 1e-9]}
check "hot low-supply condition read in order" {[dict get [lindex $conditions 3] temp] == 85 && [dict get [lindex $conditions 3] vdd] == 1.08}
foreach {name pattern} {
    outputs_truncated.log "*4 of 5 conditions*"
    outputs_garbled.log "*cannot be read*"
    outputs_zero.log "*zero amplitude*"
} {
    set status [catch {measure::parse_conditions [read_case $name] 5} message]
    check "$name fails with a clear message" {$status == 1 && [string match $pattern $message]}
}

finish
