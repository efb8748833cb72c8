# Tests of the tester procedure

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tester procedure.tcl]

source [file join $root tests check.tcl]

# Synthetic part: square-law detectors, OUTN gain moving 0.2 dB a code, balanced at balance_code
proc part_reader {part code tone} {
    set slope_p [dict get $part slope_p]
    set slope_n [dict get $part slope_n]
    set slope_r [dict get $part slope_r]
    set baseline [dict get $part baseline]
    if {$tone eq "off"} {
        if {[dict exists $part end_shift] && $code != 8} {
            return [dict create detp [expr {$baseline + [dict get $part end_shift]}] detn $baseline detr $baseline]
        }
        return [dict create detp $baseline detn $baseline detr $baseline]
    }
    set tone_scale [dict get $part tone]
    set amplitude_p [expr {$tone_scale*[dict get $part outp]}]
    set amplitude_n [expr {$amplitude_p*pow(10.0, ($code - [dict get $part balance_code])*0.2/20.0)}]
    set amplitude_r [expr {$tone_scale*[dict get $part tap]}]
    return [dict create \
        detp [expr {$baseline + $slope_p*$amplitude_p**2}] \
        detn [expr {$baseline + $slope_n*$amplitude_n**2}] \
        detr [expr {$baseline + $slope_r*$amplitude_r**2}]]
}

proc make_part {args} {
    set part [dict create slope_p 5.0 slope_n 5.0 slope_r 5.0 baseline 0.30 tone 1.0 \
        outp 0.055 tap 0.050 balance_code 11.0]
    foreach {key value} $args {
        dict set part $key $value
    }
    return $part
}

set typical [dict create detp [expr {5.0*0.055**2}] detn [expr {5.0*0.055**2}] detr [expr {5.0*0.050**2}]]
# 10 mV at the pin for 50 mV at the tap
set injection 0.2

proc run_part {part} {
    global typical injection
    procedure::run [list part_reader $part] $typical $injection
}

# known answer: balance at code 11
puts "case: balance at code 11"
set result [run_part [make_part]]
check "balanced part passes" {[dict get $result verdict] eq "pass"}
check "code 11 chosen" {[dict get $result code] == 11}
check "untrimmed +0.6 dB, OUTP larger" {[near [dict get $result untrimmed_db] 0.6 0.01]}
check "residual near zero" {[near [dict get $result residual_db] 0.0 0.01]}
check "gain estimate 20.83 dB" {[near [dict get $result gain_db] [expr {20*log10(0.110/0.010)}] 0.02]}

# the other order: OUTN larger at code 8
puts "case: balance at code 4.4"
set result [run_part [make_part balance_code 4.4]]
check "code 4 chosen" {[dict get $result code] == 4}
check "untrimmed -0.72 dB, OUTN larger" {[near [dict get $result untrimmed_db] -0.72 0.01]}
check "residual +0.08 dB" {[near [dict get $result residual_db] 0.08 0.01]}

# a halved injection ratio doubles the estimate
puts "case: injection ratio halved"
set result [procedure::run [list part_reader [make_part]] $typical 0.1]
check "estimate rises by 6.02 dB" {[near [dict get $result gain_db] [expr {20*log10(0.110/0.010) + 6.0206}] 0.02]}

# rise windows
puts "case: dead OUTN detector"
set result [run_part [make_part slope_n 0.0]]
check "dead detector rejected at step 2" {[dict get $result verdict] eq "reject" && [string match "step 2: detn*" [dict get $result reason]]}
puts "case: no tone"
set result [run_part [make_part tone 0.0]]
check "missing tone rejected at step 2" {[dict get $result verdict] eq "reject" && [string match "step 2:*did not rise*" [dict get $result reason]]}
puts "case: tap detector at half slope, 3.01 dB low"
set result [run_part [make_part slope_r 2.5]]
check "half-slope tap rejected" {[dict get $result verdict] eq "reject" && [string match "step 2: detr*" [dict get $result reason]]}
puts "case: OUTP detector 2 dB high, within the window"
set result [run_part [make_part slope_p [expr {5.0*10**0.2}]]]
check "2 dB high slope passes step 2" {[dict get $result verdict] ne "reject" || ![string match "step 2*" [dict get $result reason]]}

# balance beyond either end
puts "case: balance at code 16.5"
set result [run_part [make_part balance_code 16.5]]
check "code 15 reached" {[dict get $result code] == 15}
check "beyond code 15 rejected" {[dict get $result verdict] eq "reject" && [string match "*beyond code 15*" [dict get $result reason]]}
puts "case: balance at code -1.5"
set result [run_part [make_part balance_code -1.5]]
check "code 0 reached" {[dict get $result code] == 0}
check "below code 0 rejected" {[dict get $result verdict] eq "reject" && [string match "*below code 0*" [dict get $result reason]]}
puts "case: balance at code 20"
set result [run_part [make_part balance_code 20]]
check "residual 1 dB rejected" {[dict get $result verdict] eq "reject" && [string match "step 4: residual*" [dict get $result reason]]}

# baseline drift
puts "case: OUTP baseline moves 2 mV"
set result [run_part [make_part end_shift 0.002]]
check "baseline drift rejected at step 5" {[dict get $result verdict] eq "reject" && [string match "step 5: detp*" [dict get $result reason]]}

# imbalance sign and magnitude in both orders
check "imbalance +3.01 dB for twice the OUTP rise" {[near [procedure::imbalance_db {detp 2.0 detn 1.0 detr 1.0}] 3.0103 0.001]}
check "imbalance -3.01 dB for twice the OUTN rise" {[near [procedure::imbalance_db {detp 1.0 detn 2.0 detr 1.0}] -3.0103 0.001]}

# recorded ngspice output
puts "case: recorded readings"
set values [procedure::parse_readings [read_case reading_good.log] {detp detn detr}]
check "recorded detp 0.223855 V read" {[near [dict get $values detp] 0.223855 1e-9]}
check "recorded detr 0.231501 V read" {[near [dict get $values detr] 0.231501 1e-9]}
check "recorded readings are three numbers" {[dict size $values] == 3}
foreach {name pattern} {
    reading_truncated.log "*no reading of detr*"
    reading_garbled.log "*not a number*"
    reading_nan.log "*not a number*"
    reading_empty.log "*no reading of detp*"
} {
    set status [catch {procedure::parse_readings [read_case $name] {detp detn detr}} message]
    check "$name fails with a clear message" {$status == 1 && [string match $pattern $message]}
}

finish
