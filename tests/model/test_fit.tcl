# Tests of the model's fits and measurements

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root model fit.tcl]

source [file join $root tests check.tcl]

set work [file join $root build fit-tests]
file delete -force $work
file mkdir $work

# the value of a script, or its error message
proc result_of {script} {
    catch {uplevel 1 $script} result
    return $result
}

proc fails {script pattern} {
    set status [catch {uplevel 1 $script} message]
    expr {$status == 1 && [string match $pattern $message]}
}

# numbers
puts "case: numbers"
check "1.5e-3 read" {[near [fit::number 1.5e-3 test] 1.5e-3 1e-15]}
check "-2 read" {[near [fit::number -2 test] -2.0 0.0]}
foreach word {abc nan NaN -nan inf -Inf {} 1.2.3} {
    check "'$word' is not a number" {[fails {fit::number $word test} "*is not a number*"]}
}

# ngspice records, in order, other lines skipped
puts "case: records"
set text "ngspice banner
path code 0 gain 1.5 phase -20
noise density 1e-18
path code 15 gain 2.5 phase 10
"
set records [fit::records $text path {code gain phase}]
check "two path records read" {[llength $records] == 2}
check "first record holds code 0, gain 1.5" {[dict get [lindex $records 0] code] == 0 && [near [dict get [lindex $records 0] gain] 1.5 0.0]}
check "second record holds code 15, phase 10" {[dict get [lindex $records 1] code] == 15 && [near [dict get [lindex $records 1] phase] 10.0 0.0]}
check "noise line read by its own tag" {[near [dict get [lindex [fit::records $text noise density] 0] density] 1e-18 1e-30]}
check "a line without phase fails" {[fails {fit::records "path code 0 gain 1.5" path {code gain phase}} "*has no phase*"]}
check "a line with a name dropped fails" {[fails {fit::records "path code 0 1.5 phase 3" path {code gain phase}} "*cannot be read*"]}
check "a value in a name's place fails" {[fails {fit::records "path code 0 1.5 2.5 phase 3" path {code gain phase}} "*has no gain*"]}
check "a non-number fails" {[fails {fit::records "path code 0 gain 1.5x phase 3" path {code gain phase}} "*gain*not a number*"]}
check "a nan fails" {[fails {fit::records "path code 0 gain nan phase 3" path {code gain phase}} "*not a number*"]}
check "no path line fails" {[fails {fit::records "noise density 1e-18" path {code}} "*no path line*"]}
check "empty output fails" {[fails {fit::records "" path {code}} "*no path line*"]}

# phasors
puts "case: phasors"
check "|3 + 4j| is 5" {[near [fit::magnitude {3 4}] 5.0 1e-12]}
check "phase of +j is +90" {[near [fit::phase_deg {0 1}] 90.0 1e-9]}
check "phase of -j is -90" {[near [fit::phase_deg {0 -1}] -90.0 1e-9]}
check "phase of -1 is 180" {[near [fit::phase_deg {-1 0}] 180.0 1e-9]}
set quotient [fit::ratio {1.0 2.0} {3.0 -4.0}]
check "(1 + 2j)/(3 - 4j) is -0.2 + 0.4j" {[near [lindex $quotient 0] -0.2 1e-12] && [near [lindex $quotient 1] 0.4 1e-12]}
set quotient [fit::ratio {1 2} {3 -4}]
check "(1 + 2j)/(3 - 4j) written as integers is -0.2 + 0.4j" {[near [lindex $quotient 0] -0.2 1e-12] && [near [lindex $quotient 1] 0.4 1e-12]}
set quotient [fit::ratio {3 -4} {1 2}]
check "(3 - 4j)/(1 + 2j) is -1 - 2j" {[near [lindex $quotient 0] -1.0 1e-12] && [near [lindex $quotient 1] -2.0 1e-12]}
check "division by zero fails" {[fails {fit::ratio {1 1} {0 0}} "*zero phasor*"]}
check "(3 + 4j) - (1 - 2j) is 2 + 6j" {[fit::difference {3 4} {1 -2}] eq {2 6}}
check "(1 - 2j) - (3 + 4j) is -2 - 6j" {[fit::difference {1 -2} {3 4}] eq {-2 -6}}

# one pole: 4/(1 + j 0.5) is 3.2 - 1.6j, 10/(1 + 2j) is 2 - 4j
puts "case: one pole"
set pole [fit::one_pole {3.2 -1.6} 1e9]
check "G0 4 from a pole above the tone" {[near [dict get $pole gain] 4.0 1e-9]}
check "pole 2 GHz from a pole above the tone" {[near [dict get $pole pole_hz] 2e9 1.0]}
set pole [fit::one_pole {2.0 -4.0} 1e9]
check "G0 10 from a pole below the tone" {[near [dict get $pole gain] 10.0 1e-9]}
check "pole 0.5 GHz from a pole below the tone" {[near [dict get $pole pole_hz] 0.5e9 1.0]}
set inverting {-3.2 1.6}
set pole [fit::one_pole [list [expr {-[lindex $inverting 0]}] [expr {-[lindex $inverting 1]}]] 1e9]
check "an inverting path passed negated fits G0 4" {[near [dict get $pole gain] 4.0 1e-9]}
check "an inverting path passed as it is fails" {[fails {fit::one_pole $inverting 1e9} "*lag between 0 and 90*"]}
check "a lead fails" {[fails {fit::one_pole {3.2 1.6} 1e9} "*lag between 0 and 90*"]}
check "a lag of 90 degrees fails" {[fails {fit::one_pole {0.0 -1.0} 1e9} "*lag between 0 and 90*"]}
check "a lag of 135 degrees fails" {[fails {fit::one_pole {-1.0 -1.0} 1e9} "*lag between 0 and 90*"]}
check "no phase fails" {[fails {fit::one_pole {1.0 0.0} 1e9} "*lag between 0 and 90*"]}

# tanh limit, against a finer integral of the fundamental
puts "case: tanh limit"
proc fundamental_ratio {u} {
    set points 20000
    set sum 0.0
    for {set k 0} {$k < $points} {incr k} {
        set angle [expr {2.0*acos(-1.0)*$k/$points}]
        set sum [expr {$sum + tanh($u*sin($angle))*sin($angle)}]
    }
    return [expr {2.0*$sum/$points/$u}]
}
check "ratio 1 at a small drive" {[near [fit::tanh_ratio 1e-3] 1.0 1e-6]}
check "ratio at u = 1 matches the integral" {[near [fit::tanh_ratio 1.0] [fundamental_ratio 1.0] 1e-6]}
check "ratio at u = 3 matches the integral" {[near [fit::tanh_ratio 3.0] [fundamental_ratio 3.0] 1e-6]}
check "ratio 4/(pi u) at a hard limit" {[near [fit::tanh_ratio 1000.0] [expr {4.0/acos(-1.0)/1000.0}] 1e-6]}
check "Vsat 1 V from G 4, 0.25 V, u = 1" {[near [fit::tanh_limit 4.0 0.25 [fundamental_ratio 1.0]] 1.0 1e-5]}
check "Vsat 0.5 V from G 4, 0.25 V, u = 2" {[near [fit::tanh_limit 4.0 0.25 [fundamental_ratio 2.0]] 0.5 1e-5]}
check "Vsat 0.2 V from G 2, 0.5 V, u = 5" {[near [fit::tanh_limit 2.0 0.5 [fundamental_ratio 5.0]] 0.2 1e-5]}
check "no compression gives 50 times the swing" {[near [fit::tanh_limit 4.0 0.25 1.0] 50.0 1e-9]}
check "expansion gives 50 times the swing" {[near [fit::tanh_limit 4.0 0.25 1.02] 50.0 1e-9]}
check "ratio 0.04 fails" {[fails {fit::tanh_limit 4.0 0.25 0.04} "*beyond a tanh fit*"]}
check "zero gain fails" {[fails {fit::tanh_limit 0.0 0.25 0.9} "*positive*"]}
check "negative amplitude fails" {[fails {fit::tanh_limit 4.0 -0.25 0.9} "*positive*"]}

# wrdata columns
puts "case: wrdata columns"
set path [write_case $work two.dat " 0.0e+00  1.0  0.0e+00  -1.0\n\n 1.0e-09  2.0  1.0e-09  -2.5\n 2.0e-09  3.0  2.0e-09  -4.0\n"]
lassign [fit::read_columns $path 2] times columns
check "three times read" {[llength $times] == 3 && [near [lindex $times 2] 2e-9 1e-21]}
check "first column 1 2 3" {[lindex $columns 0] eq {1.0 2.0 3.0}}
check "second column -1 -2.5 -4" {[lindex $columns 1] eq {-1.0 -2.5 -4.0}}
check "two columns read as one fails" {[fails {fit::read_columns $path 1} "*4 columns, not 2*"]}
check "one column read as two fails" {[fails {fit::read_columns [write_case $work one.dat "0 1\n1 2\n"] 2} "*2 columns, not 4*"]}
check "a short line fails" {[fails {fit::read_columns [write_case $work short.dat "0 1 0 2\n1 1 1\n"] 2} "*3 columns*"]}
check "a nan fails" {[fails {fit::read_columns [write_case $work nan.dat "0 1\n1 nan\n"] 1} "*not a number*"]}
check "one line is no waveform" {[fails {fit::read_columns [write_case $work single.dat "0 1\n"] 1} "*no waveform*"]}
check "a missing file fails" {[fails {fit::read_columns [file join $work absent.dat] 1} "*missing*"]}

# waveform times, on a ramp up to 1 and back down over 2 s
puts "case: waveform times"
set times {}
set triangle {}
for {set k 0} {$k <= 20} {incr k} {
    set t [expr {0.1*$k}]
    lappend times $t
    lappend triangle [expr {$t <= 1.0 ? $t : 2.0 - $t}]
}
check "mean of the ramp up is 0.5" {[near [fit::mean_between $times $triangle 0.0 1.0] 0.5 1e-12]}
check "mean of the whole triangle is 0.5" {[near [fit::mean_between $times $triangle -1.0 3.0] [expr {10.0/21}] 1e-12]}
check "no samples in the window fails" {[fails {fit::mean_between $times $triangle 2.5 3.0} "*no samples*"]}
check "rising crossing of 0.632 at 0.632 s" {[near [fit::crossing_time $times $triangle 0.0 0.632] 0.632 1e-9]}
check "falling crossing of 0.25 at 1.75 s" {[near [fit::crossing_time $times $triangle 1.0 0.25] 1.75 1e-9]}
check "first crossing of 0.5 on the way up" {[near [fit::crossing_time $times $triangle 0.0 0.5] 0.5 1e-9]}
check "crossing of 0.5 after the peak on the way down" {[near [fit::crossing_time $times $triangle 1.05 0.5] 1.5 1e-9]}
check "a level never reached gives nothing" {[fit::crossing_time $times $triangle 0.0 1.5] eq ""}
set integer_crossing [result_of {fit::crossing_time {0 1 2} {0 2 4} 0 1}]
check "a ramp written as integers crosses 1 at 0.5" {[near $integer_crossing 0.5 1e-9]}
set flat [lrepeat 21 0.5]
set flat_crossing [result_of {fit::crossing_time $times $flat 0.0 0.5}]
check "a waveform already at the level crosses at the start" {[near $flat_crossing 0.0 1e-9]}

# exponential settling with tau 1 s, sampled at 10 ms: 63.2% at tau, 1% band at 4.61 tau
set times {}
set rise {}
set fall {}
for {set k 0} {$k <= 1000} {incr k} {
    set t [expr {0.01*$k - 1.0}]
    lappend times $t
    lappend rise [expr {$t < 0 ? 0.0 : 1.0 - exp(-$t)}]
    lappend fall [expr {$t < 0 ? 1.0 : exp(-$t)}]
}
check "rising exponential reaches 63.2% at tau" {[near [fit::crossing_time $times $rise 0.0 [expr {1.0 - exp(-1.0)}]] 1.0 1e-3]}
check "falling exponential reaches 36.8% at tau" {[near [fit::crossing_time $times $fall 0.0 [expr {exp(-1.0)}]] 1.0 1e-3]}
check "rise settles to 1% at 4.61 tau" {[near [fit::settling_time $times $rise 0.0 1.0 0.01] [expr {log(100.0)}] 0.011]}
check "fall settles to 1% at 4.61 tau" {[near [fit::settling_time $times $fall 0.0 0.0 0.01] [expr {log(100.0)}] 0.011]}
check "settling counts from the start" {[near [fit::settling_time $times $rise 1.0 1.0 0.01] [expr {log(100.0) - 1.0}] 0.011]}
check "a 10% band settles at 2.30 tau" {[near [fit::settling_time $times $rise 0.0 1.0 0.1] [expr {log(10.0)}] 0.011]}
set kicked $rise
lset kicked 800 0.9
check "a late excursion restarts settling" {[near [fit::settling_time $times $kicked 0.0 1.0 0.01] 7.01 1e-9]}
check "an excursion before the start is ignored" {[near [fit::settling_time $times $kicked 7.005 1.0 0.01] 0.005 1e-9]}
check "a waveform that never settles gives nothing" {[fit::settling_time $times $rise 0.0 2.0 0.01] eq ""}

# noise density from Gaussian windows, 4000 windows, seed 11, about 1.6% scatter
puts "case: noise density"
expr {srand(11)}
proc gaussian {} {
    return [expr {sqrt(-2.0*log(1.0 - rand()))*cos(2.0*acos(-1.0)*rand())}]
}
set window_s 10e-9
set density 2e-18
set sigma [expr {sqrt($density/$window_s)}]
set windows {}
set offset_windows {}
set unequal_windows {}
for {set k 0} {$k < 4000} {incr k} {
    set in_phase [expr {$sigma*[gaussian]}]
    set quadrature [expr {$sigma*[gaussian]}]
    lappend windows [list $in_phase $quadrature]
    lappend offset_windows [list [expr {$in_phase + 1e-3}] [expr {$quadrature - 2e-3}]]
    lappend unequal_windows [list [expr {sqrt(1.5)*$in_phase}] [expr {sqrt(0.5)*$quadrature}]]
}
set measured [fit::noise_density $windows $window_s]
puts [format "noise density %.4g V^2/Hz against %.4g" $measured $density]
check "density within 5% of 2e-18" {[near $measured $density [expr {0.05*$density}]]}
check "a steady tone leaves the density" {[near [fit::noise_density $offset_windows $window_s] $measured [expr {1e-6*$density}]]}
check "unequal parts average to the density" {[near [fit::noise_density $unequal_windows $window_s] $density [expr {0.05*$density}]]}
check "twice the window doubles the density" {[near [fit::noise_density $windows 20e-9] [expr {2.0*$measured}] [expr {1e-6*$density}]]}
check "9 windows fail" {[fails {fit::noise_density [lrange $windows 0 8] $window_s} "*at least 10 windows*"]}

# noise figure: 4kT 50 ohm at 290 K is 8.0078e-19 V^2/Hz, a quarter of it at half the source
puts "case: noise figure"
set source_at_pin [expr {4.0*1.380649e-23*290.0*50.0*0.25}]
check "equal noise at the pin is 3.01 dB" {[near [fit::noise_figure_db $source_at_pin 50 0.5] 3.0103 1e-4]}
check "nine times the source is 10 dB" {[near [fit::noise_figure_db [expr {36.0*$source_at_pin}] 50 1.0] 10.0 1e-4]}
check "no noise at the pin is 0 dB" {[near [fit::noise_figure_db 0.0 50 0.5] 0.0 1e-12]}

# 1 dB compression: flat to -20 dBm, then 0.3 dB per dB, 1 dB at -16.67 dBm
puts "case: compression point"
set levels {}
set gains {}
for {set level -30} {$level <= -10} {incr level} {
    lappend levels $level
    lappend gains [expr {$level <= -20 ? 20.0 : 20.0 - 0.3*($level + 20)}]
}
check "1 dB compression at -16.67 dBm" {[near [fit::compression_point $levels $gains] [expr {-20.0 + 1.0/0.3}] 1e-9]}
check "a curve that stays within 1 dB gives nothing" {[fit::compression_point [lrange $levels 0 12] [lrange $gains 0 12]] eq ""}
check "the first level is the reference" {[near [fit::compression_point {-20 -19 -18} {20.5 20.0 19.0}] -18.5 1e-9]}
check "the first of two crossings is taken" {[near [fit::compression_point {0 1 2 3 4} {20.0 18.0 19.5 18.5 17.0}] 0.5 1e-9]}
check "expansion then compression" {[near [fit::compression_point {0 1 2 3} {20.0 20.5 19.5 18.5}] 2.5 1e-9]}
check "a missing gain fails" {[fails {fit::compression_point {-20 -19 -18} {20 19}} "*each with a gain*"]}
check "one level fails" {[fails {fit::compression_point {-20} {20}} "*two or more*"]}

# least magnitude and worst difference, in both orders
puts "case: choices"
check "least magnitude of {0.8 -0.1 0.3} is at 1" {[fit::least_index {0.8 -0.1 0.3}] == 1}
check "least magnitude of {0.3 -0.1 0.8} is at 1" {[fit::least_index {0.3 -0.1 0.8}] == 1}
check "a negative value counts by its magnitude" {[fit::least_index {-0.05 0.2}] == 0 && [fit::least_index {0.2 -0.05}] == 1}
check "the first of equal magnitudes wins" {[fit::least_index {0.2 -0.2}] == 0}
check "no values fail" {[fails {fit::least_index {}} "*no values*"]}
check "a nan fails" {[fails {fit::least_index {0.1 nan}} "*not a number*"]}
check "worst of {17.0 16.5} against {16.9 16.8} is 0.3" {[near [fit::worst_difference {17.0 16.5} {16.9 16.8}] 0.3 1e-12]}
check "worst of {16.5 17.0} against {16.8 16.9} is 0.3" {[near [fit::worst_difference {16.5 17.0} {16.8 16.9}] 0.3 1e-12]}
check "a negative error counts by its magnitude" {[near [fit::worst_difference {1.0 2.0} {1.2 1.9}] 0.2 1e-12]}
check "lists of two lengths fail" {[fails {fit::worst_difference {1 2} {1}} "*same length*"]}
check "empty lists fail" {[fails {fit::worst_difference {} {}} "*same length*"]}
check "a garbled value fails" {[fails {fit::worst_difference {1 x} {1 2}} "*not a number*"]}

# tone amplitude over a level and a slope, and the wake-up time
puts "case: tone amplitude and wake time"
proc tone_rows {amplitude slope} {
    set rows {}
    for {set k 0} {$k < 80} {incr k} {
        set t [expr {1e-6 + $k*50e-12}]
        lappend rows [list $t [expr {0.5 + $slope*($t - 1e-6) + $amplitude*sin(2*3.14159265358979*1e9*$t + 0.7)}]]
    }
    return $rows
}
check "a 0.3 V tone on a ramp reads 0.3 V" {[near [fit::tone_amplitude [tone_rows 0.3 1e6] 1e9 1e-6] 0.3 1e-6]}
check "a 0.6 V tone reads 0.6 V" {[near [fit::tone_amplitude [tone_rows 0.6 0.0] 1e9 1e-6] 0.6 1e-6]}
check "a NaN sample fails" {[fails {fit::tone_amplitude [lreplace [tone_rows 0.3 0] 3 3 {1e-6 nan}] 1e9 1e-6} "*not a number*"]}
check "too few samples fail" {[fails {fit::tone_amplitude [lrange [tone_rows 0.3 0] 0 3] 1e9 1e-6} "*five or more*"]}
# amplitude 1 - exp(-t/tau) from an edge at 0.1 us, tau 0.1 us: within 0.5 dB from 0.2884 us after the edge
proc wake_points {tau} {
    set points {}
    for {set k 1} {$k <= 300} {incr k} {
        set t [expr {$k*10e-9}]
        set amplitude [expr {$t < 0.1e-6 ? 1e-4 : 1.0 - exp(-($t - 0.1e-6)/$tau)}]
        lappend points [list $t $amplitude]
    }
    return $points
}
set wake [fit::wake_time [wake_points 0.1e-6] 0.1e-6 2.5e-6 0.5]
puts "fit: wake time [expr {$wake*1e6}] us"
check "wake time 0.288 us within one window" {[near $wake 0.2884e-6 10e-9]}
check "a time constant twice as long doubles it" {[near [fit::wake_time [wake_points 0.2e-6] 0.1e-6 2.5e-6 0.5] 0.5768e-6 10e-9]}
check "an amplitude still moving in the settled window fails" {[fails {fit::wake_time [wake_points 1.5e-6] 0.1e-6 2.5e-6 0.5} "*after the settled window*"]}
set flat {}
for {set k 1} {$k <= 300} {incr k} {
    lappend flat [list [expr {$k*10e-9}] 1.0]
}
check "no step at the edge fails" {[fails {fit::wake_time $flat 0.1e-6 2.5e-6 0.5} "*within 0.5 dB*from the edge on*"]}
check "no settled windows fail" {[fails {fit::wake_time [wake_points 0.1e-6] 0.1e-6 5e-6 0.5} "*no settled windows*"]}
check "a garbled amplitude fails" {[fails {fit::wake_time [lreplace [wake_points 0.1e-6] 5 5 {60e-9 x}] 0.1e-6 2.5e-6 0.5} "*not a number*"]}

finish
