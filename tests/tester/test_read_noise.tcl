# Tests of the read noise estimate

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tester read_noise.tcl]

source [file join $root tests check.tcl]

# spectrum of a density that goes as frequency to a power, 20 points a decade
proc power_law {density_1hz exponent} {
    set points {}
    for {set i -20} {$i <= 200} {incr i} {
        set frequency [expr {10.0**($i/20.0)}]
        lappend points [list $frequency [expr {$density_1hz*$frequency**$exponent}]]
    }
    return $points
}

# white noise: a read of T has variance S/(2T), two reads far apart differ by S/T
puts "case: white noise of 100 nV/rtHz"
set white [power_law 100e-9 0.0]
set rms [read_noise::difference_rms $white 1e-6 1e-6 5e-6]
check "two 1 us reads 5 us apart differ by 100 uV rms" {[near $rms 100e-6 1e-6]}
set rms [read_noise::difference_rms $white 1e-6 1e-6 1e-6]
check "two adjacent 1 us reads differ by 100 uV rms" {[near $rms 100e-6 1e-6]}
set rms [read_noise::difference_rms $white 10e-9 10e-9 5e-6]
check "two 10 ns reads differ by 1 mV rms" {[near $rms 1e-3 10e-6]}
set short_first [read_noise::difference_rms $white 1e-6 4e-6 20e-6]
set long_first [read_noise::difference_rms $white 4e-6 1e-6 20e-6]
check "1 us and 4 us reads differ by 79.06 uV rms" {[near $short_first 79.057e-6 0.8e-6]}
check "the same with the long read first" {[near $long_first 79.057e-6 0.8e-6]}
set rms [read_noise::difference_rms $white 1e-6 1e-6 0.0]
check "a read less itself is silent" {$rms < 1e-7}
set rms [read_noise::difference_rms $white 1e-6 1e-6 0.5e-6]
check "reads overlapping by half differ by 70.7 uV rms" {[near $rms 70.711e-6 0.7e-6]}

# flicker noise: two adjacent reads of any length differ by 4 ln 2 K, K the density squared at 1 Hz
puts "case: flicker noise of 1 uV/rtHz at 1 Hz"
set flicker [power_law 1e-6 -0.5]
set expected [expr {sqrt(4*log(2.0)*1e-12)}]
set rms [read_noise::difference_rms $flicker 10e-6 10e-6 10e-6]
check "two adjacent 10 us reads differ by 1.665 uV rms" {[near $rms $expected [expr {0.02*$expected}]]}
set rms [read_noise::difference_rms $flicker 1e-6 1e-6 1e-6]
check "and two adjacent 1 us reads by the same" {[near $rms $expected [expr {0.02*$expected}]]}
set near_reads [read_noise::difference_rms $flicker 1e-6 1e-6 2e-6]
set far_reads [read_noise::difference_rms $flicker 1e-6 1e-6 200e-6]
check "flicker noise grows with the spacing" {$far_reads > 1.5*$near_reads}

check "a zero read length fails" {[catch {read_noise::difference_rms $white 0 1e-6 1e-6}] == 1}
check "a negative spacing fails" {[catch {read_noise::difference_rms $white 1e-6 1e-6 -1e-6}] == 1}

# normal tail and the share that a baseline check rejects
puts "case: normal tail"
check "Q(1) = 0.158655" {[near [read_noise::upper_tail 1.0] 0.158655 1e-6]}
check "Q(3) = 1.3499e-3" {[near [read_noise::upper_tail 3.0] 1.34990e-3 1e-8]}
check "Q(5) = 2.8665e-7" {[near [read_noise::upper_tail 5.0] 2.86652e-7 1e-12]}
check "Q(-1) = 0.841345" {[near [read_noise::upper_tail -1.0] 0.841345 1e-6]}
set share [read_noise::reject_share {0.25 0.2 0.0}]
check "ratios 0.25, 0.2 and 0 reject 6.39e-5" {[near $share 6.3916e-5 1e-8]}
set share [read_noise::reject_share {0.0 0.2 0.25}]
check "the same in the other order" {[near $share 6.3916e-5 1e-8]}
check "one ratio of 1 rejects 31.7%" {[near [read_noise::reject_share {1.0}] 0.317311 1e-5]}
check "no ratios fail" {[catch {read_noise::reject_share {}}] == 1}
check "a garbled ratio fails" {[catch {read_noise::reject_share {0.2 x}}] == 1}

# worst of a dict, in both orders
puts "case: worst read"
check "worst of larger first" {[read_noise::worst {a 3.0 b 1.0}] eq {a 3.0}}
check "worst of larger last" {[read_noise::worst {b 1.0 a 3.0}] eq {a 3.0}}
check "no values fail" {[catch {read_noise::worst {}}] == 1}

# code step: the smaller change of DETP less DETN to a neighbour
puts "case: code step"
set rises {
    6 {detp 6.3e-3 detn 6.0e-3 detr 9e-3}
    7 {detp 6.2e-3 detn 6.1e-3 detr 9e-3}
    8 {detp 6.0e-3 detn 6.05e-3 detr 9e-3}
}
check "200 uV below against 150 uV above gives 150 uV" {[near [read_noise::code_step $rises 7] 150e-6 1e-9]}
set rises {
    6 {detp 6.25e-3 detn 6.0e-3 detr 9e-3}
    7 {detp 6.2e-3 detn 6.1e-3 detr 9e-3}
    8 {detp 6.0e-3 detn 6.2e-3 detr 9e-3}
}
check "150 uV below against 300 uV above gives 150 uV" {[near [read_noise::code_step $rises 7] 150e-6 1e-9]}
check "one neighbour is enough" {[near [read_noise::code_step {7 {detp 6.2e-3 detn 6.1e-3} 8 {detp 6.0e-3 detn 6.2e-3}} 7] 300e-6 1e-9]}
check "a code not read fails" {[catch {read_noise::code_step $rises 9}] == 1}
check "no neighbour fails" {[catch {read_noise::code_step {7 {detp 6.2e-3 detn 6.1e-3}} 7}] == 1}
check "a step of nothing fails" {[catch {read_noise::code_step {7 {detp 6e-3 detn 6e-3} 8 {detp 6e-3 detn 6e-3}} 7}] == 1}

# recorded spectrum of DETP less DETN from ngspice's wrdata
puts "case: recorded spectra"
set points [read_noise::parse_spectrum [read_case spectrum_good.txt]]
check "181 points read" {[llength $points] == 181}
check "32.3 nV/rtHz at 1 MHz" {[lindex $points 100 0] == 1e6 && [near [lindex $points 100 1] 3.2319e-8 1e-11]}
foreach {name pattern} {
    spectrum_truncated.txt "*fewer than 20*"
    spectrum_garbled.txt "*cannot be read*"
    spectrum_nan.txt "*not a number*"
} {
    set status [catch {read_noise::parse_spectrum [read_case $name]} message]
    check "$name fails with a clear message" {$status == 1 && [string match $pattern $message]}
}
check "falling frequencies fail" {[catch {read_noise::parse_spectrum [join [lmap point [lreverse $points] {join $point " "}] \n]}] == 1}
check "a negative density fails" {[catch {read_noise::parse_spectrum "[join [lmap point [lrange $points 0 30] {join $point " "}] \n]\n1e12 -1e-9"}] == 1}
check "an empty spectrum fails" {[catch {read_noise::parse_spectrum ""}] == 1}

finish
