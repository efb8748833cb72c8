# Tests of the benches' measurements on known-answer stand-ins

set root [file normalize [file join [file dirname [info script]] .. ..]]
set work [file join $root build bench-tests]
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set models [file join $pdk ihp-sg13g2 libs.tech ngspice models]
set osdi [file join $pdk ihp-sg13g2 libs.tech ngspice osdi]

source [file join $root tests check.tcl]

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# build a deck of the kit header, a stand-in and one bench, run it, return its figures
proc run_bench {name bench standins {edits {}} {temp 27} {vdd 1.2}} {
    global root work models osdi
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder

    # write the simulator set-up, one thread
    set handle [open [file join $folder .spiceinit] w]
    foreach model {psp103 psp103_nqs r3_cmc} {
        set path [file join $osdi $model.osdi]
        if {![file exists $path]} {
            error "kit model $path is missing"
        }
        puts $handle "osdi $path"
    }
    puts $handle "set num_threads=1"
    close $handle

    # replace the bench's includes of cells by the stand-ins
    # The operating point guide names the cells' inner nets, which a stand-in lacks, so it goes too.
    set body [read_file [file join $root benches $bench.sp]]
    set lines [split $body \n]
    set title [lindex $lines 0]
    set kept {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(cells/|benches/operating_point\.spice)} $line]} {
            continue
        }
        if {[regexp {^\.include\s+(benches/\S+)} $line -> path]} {
            set line ".include [file join $root $path]"
        }
        lappend kept $line
    }
    set body [join $kept \n]

    # point the shared control scripts at the project, as signoff does
    set body [string map [list {$ROOT} $root] $body]
    foreach {from to} $edits {
        set count [regsub -all -- $from $body $to body]
        if {$count == 0} {
            error "edit '$from' found nothing in the $bench bench"
        }
    }

    set deck [open [file join $folder run.sp] w]
    puts $deck $title
    puts $deck ".lib $models/cornerMOSlv.lib mos_tt"
    puts $deck ".lib $models/cornerRES.lib res_typ"
    puts $deck ".lib $models/cornerCAP.lib cap_typ"
    puts $deck ".option seed=1 reltol=1e-4 method=gear"
    puts $deck ".temp $temp"
    puts $deck ".param vdd=$vdd"
    foreach standin $standins {
        puts $deck ".include [file join $root tests cases $standin]"
    }
    puts $deck $body
    close $deck

    # run and collect every 'name = number' line
    catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"}
    set figures [dict create]
    foreach line [split [read_file [file join $folder run.log]] \n] {
        if {[regexp {^([A-Za-z0-9_]+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc figure {figures key} {
    if {![dict exists $figures $key]} {
        return missing
    }
    return [dict get $figures $key]
}

# complex helpers for the input network
proc complex_divide {ar ai br bi} {
    set denominator [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$denominator}] [expr {($ai*$br - $ar*$bi)/$denominator}]
}

# input impedance of the board block, the pad and a resistive pin
proc board_impedance {frequency resistance} {
    set omega [expr {2*acos(-1)*$frequency}]
    # resistance in parallel with the 200 fF pad
    set pad [list [expr {1.0/($omega*200e-15)}]]
    lassign [complex_divide 0 [expr {-$resistance/($omega*200e-15)}] $resistance [expr {-1.0/($omega*200e-15)}]] real imag
    # series 1 nF block
    list $real [expr {$imag - 1.0/($omega*1e-9)}]
}

proc s11_db {frequency resistance} {
    lassign [board_impedance $frequency $resistance] real imag
    lassign [complex_divide [expr {$real - 50}] $imag [expr {$real + 50}] $imag] gamma_r gamma_i
    expr {20*log10(hypot($gamma_r, $gamma_i))}
}

# fundamental of tanh(x sin t) over its small-signal value x
proc tanh_compression_db {x} {
    set steps 2000
    set sum 0.0
    for {set i 0} {$i < $steps} {incr i} {
        set angle [expr {2*acos(-1)*($i + 0.5)/$steps}]
        set sum [expr {$sum + tanh($x*sin($angle))*sin($angle)}]
    }
    set fundamental [expr {2.0*$sum/$steps}]
    expr {20*log10($x/$fundamental)}
}

# phase error in degrees of the stand-in's all-pass of time constant lag
proc lag_phase_deg {frequency lag} {
    expr {2*atan(2*acos(-1)*$frequency*$lag)*180/acos(-1)}
}

puts "case: every macro bench runs the shared trim search and current check"
foreach bench {ac noise p1db power iip3 whole} {
    set text [read_file [file join $root benches $bench.sp]]
    check "$bench sources the trim search" {[string first {source $ROOT/benches/trim_search.ctl} $text] >= 0}
    check "$bench sources the current check" {[string first {source $ROOT/benches/stage_currents.ctl} $text] >= 0}
    check "$bench has no search of its own" {[string first "foreach code 0 1 2" $text] < 0}
    check "$bench takes the operating point guide" {[string first ".include benches/operating_point.spice" $text] >= 0}
}

puts "case: ac bench on a part that balances at code 10"
set ac [run_bench ac ac known_irinc.spice]
check "ac chooses code 10" {[figure $ac trim_code] eq "10"}
check "ac code 8 imbalance 0.915 dB" {[near [figure $ac imbalance_code8_db] 0.91515 0.002]}
check "ac imbalance at the chosen code near 0" {[near [figure $ac imbalance_corner_db] 0 0.002]}
check "ac gain 16.90 dB from the pin" {[near [figure $ac gain_1g_db] 16.902 0.01]}
check "ac lowest gain 16.90 dB" {[near [figure $ac gain_min_db] 16.902 0.01]}
set expected_s11 [s11_db 1.5e9 50]
puts "expected s11 at 1.5 GHz: $expected_s11 dB"
check "ac s11 of a 50 ohm pin behind the pad" {[near [figure $ac s11_max_db] $expected_s11 0.05]}
check "ac CG current 1 mA" {[near [figure $ac cg_current_ma] 1.0 0.001]}
check "ac CS current 3 mA" {[near [figure $ac cs_current_ma] 3.0 0.001]}
foreach point {0g2 1g 1g5 max} {
    check "ac phase error $point near 0" {[near [figure $ac phase_error_${point}_deg] 0 0.01]}
}
foreach point {0g2 1g 1g5} {
    check "ac pin conductance $point 20 mS without the pad" {[near [figure $ac yin_re_${point}_ms] 20 0.01]}
    check "ac pin capacitance $point 0 pF without the pad" {[near [figure $ac pin_cap_${point}_pf] 0 0.001]}
}

puts "case: ac bench on a part with OUTN lagging by an all-pass of 10 ps and 0.5 pF at the pin"
set lagging [run_bench ac_lagging ac known_irinc.spice {{vdd 0 irinc} {vdd 0 irinc lag=10p cin=0.5p}}]
foreach {point frequency} {0g2 0.2e9 1g 1e9 1g5 1.5e9 max 1.5e9} {
    set expected [lag_phase_deg $frequency 10e-12]
    puts "expected phase error $point: $expected deg"
    check "phase error $point" {[near [figure $lagging phase_error_${point}_deg] $expected 0.01]}
}
foreach point {0g2 1g 1g5} {
    check "pin conductance $point 20 mS" {[near [figure $lagging yin_re_${point}_ms] 20 0.01]}
    check "pin capacitance $point 0.5 pF, the pad left out" {[near [figure $lagging pin_cap_${point}_pf] 0.5 0.001]}
}
check "the lag leaves the code at 10" {[figure $lagging trim_code] eq "10"}

puts "case: the same with OUTP and OUTN swapped, so the phase error wraps through 180 deg"
set swapped_lag [run_bench ac_lagging_swapped ac known_irinc.spice {{vdd 0 irinc} {vdd 0 irinc lag=10p} {XDUT rfin outp outn} {XDUT rfin outn outp}}]
foreach {point frequency} {1g 1e9 max 1.5e9} {
    check "swapped phase error $point" {[near [figure $swapped_lag phase_error_${point}_deg] [lag_phase_deg $frequency 10e-12] 0.01]}
}

puts "case: ac bench at 85 C and 1.32 V on a part whose balance moves with both"
# search at 27 C and 1.2 V, then hold code 10 where the balance has moved by 1.2 + 1.16 codes
set corner [run_bench ac_corner ac known_irinc.spice {{vdd 0 irinc} {vdd 0 irinc supply_shift=10 temp_shift=0.02}} 85 1.32]
set expected_corner [expr {abs(20*log10(1 - 0.05*(1.2 + 1.16)))}]
puts "expected imbalance at the corner: $expected_corner dB"
check "corner search chooses code 10 at 27 C and 1.2 V" {[figure $corner trim_code] eq "10"}
check "corner code 8 imbalance from the search" {[near [figure $corner imbalance_code8_db] 0.91515 0.002]}
check "code 10 held at 85 C and 1.32 V" {[near [figure $corner imbalance_corner_db] $expected_corner 0.002]}
check "corner CG current 1 mA" {[near [figure $corner cg_current_ma] 1.0 0.001]}
check "corner CS current 3 mA" {[near [figure $corner cs_current_ma] 3.0 0.001]}

puts "case: ac bench on a part that balances at code 10 with OUTP and OUTN swapped"
set swapped [run_bench ac_swapped ac known_irinc.spice {{XDUT rfin outp outn} {XDUT rfin outn outp}}]
check "swapped outputs still choose code 10" {[figure $swapped trim_code] eq "10"}
check "swapped outputs give the same code 8 imbalance" {[near [figure $swapped imbalance_code8_db] 0.91515 0.002]}

puts "case: core bench on a core that balances at code 10, read at code 8"
set core [run_bench core core known_nc_core.spice]
set expected_gain [expr {20*log10(3.5 + 3.5*0.9)}]
set expected_imbalance [expr {20*log10(1/0.9)}]
puts "expected code 8 gain $expected_gain dB, imbalance $expected_imbalance dB"
check "core gain at code 8" {[near [figure $core gain_db] $expected_gain 0.01]}
check "core lowest gain flat over the band" {[near [figure $core gain_min_db] $expected_gain 0.01]}
check "core signed imbalance, OUTP above OUTN" {[near [figure $core signed_imbalance_db] $expected_imbalance 0.002]}
check "core imbalance magnitude" {[near [figure $core imbalance_db] $expected_imbalance 0.002]}
check "core phase error near 0" {[near [figure $core phase_error_deg] 0 0.01]}
check "core s11 of a 50 ohm pin behind the pad" {[near [figure $core s11_max_db] [s11_db 1.5e9 50] 0.05]}
check "core pin conductance 20 mS" {[near [figure $core yin_re_1g5_ms] 20 0.01]}
check "core pin capacitance 0 pF" {[near [figure $core pin_cap_1g5_pf] 0 0.001]}
set expected_nf [expr {10*log10(1 + 300.15/290.0)}]
check "core noise figure referred to 290 K" {[near [figure $core nf_max_db] $expected_nf 0.01]}
check "core noise figure at 1 GHz" {[near [figure $core nf_1g_db] $expected_nf 0.01]}

puts "case: core bench on a core that balances at code 6, so OUTN is above OUTP at code 8"
set low [run_bench core_low core known_nc_core.spice {{vdd 0 nc_core} {vdd 0 nc_core balance=6}}]
set expected_low [expr {20*log10(1/1.1)}]
check "core signed imbalance, OUTN above OUTP" {[near [figure $low signed_imbalance_db] $expected_low 0.002]}
check "core imbalance magnitude of a negative imbalance" {[near [figure $low imbalance_db] [expr {-$expected_low}] 0.002]}

puts "case: core bench with OUTN lagging by an all-pass of 10 ps and 0.5 pF at the pin"
set lagging [run_bench core_lagging core known_nc_core.spice {{vdd 0 nc_core} {vdd 0 nc_core lag=10p cin=0.5p}}]
set expected_phase [lag_phase_deg 1.5e9 10e-12]
puts "expected phase error at 1.5 GHz: $expected_phase deg"
check "core phase error at 1.5 GHz" {[near [figure $lagging phase_error_1g5_deg] $expected_phase 0.01]}
check "core worst phase error at the band's top" {[near [figure $lagging phase_error_deg] $expected_phase 0.01]}
check "core pin capacitance 0.5 pF, the pad left out" {[near [figure $lagging pin_cap_1g5_pf] 0.5 0.001]}

puts "case: core bench with the outputs swapped, so the phase error wraps through 180 deg"
set swapped [run_bench core_swapped core known_nc_core.spice {{vdd 0 nc_core} {vdd 0 nc_core lag=10p} {XCORE rfin outp outn} {XCORE rfin outn outp}}]
check "swapped core phase error" {[near [figure $swapped phase_error_deg] $expected_phase 0.01]}
check "swapped core signed imbalance changes sign" {[near [figure $swapped signed_imbalance_db] [expr {-$expected_imbalance}] 0.002]}
check "swapped core imbalance magnitude" {[near [figure $swapped imbalance_db] $expected_imbalance 0.002]}

puts "case: core bench with a dead CS path"
set dead [run_bench core_dead core known_nc_core.spice {{vdd 0 nc_core} {vdd 0 nc_core cs_gain=0}}]
check "a dead OUTN gives no finite imbalance" {![string is double -strict [figure $dead imbalance_db]] || [figure $dead imbalance_db] > 1e6}

puts "case: noise bench on a matched pin of two noisy 100 ohm halves at 27 C"
set noise [run_bench noise noise known_irinc.spice]
set share [run_bench noise_share noise_share known_irinc.spice {{onoise_n\.xdut\.xcore\.xcg\.xmcg\.nsg13_lv_nmos} {onoise_r.xdut.rin}}]
set expected_nf [expr {10*log10(1 + 300.15/290.0)}]
puts "expected noise figure: $expected_nf dB"
check "noise figure referred to 290 K" {[near [figure $noise nf_max_db] $expected_nf 0.01]}
check "noise figure flat over the band" {[near [figure $noise nf_0g2_db] $expected_nf 0.01]}
check "one half carries half the output noise" {[near [figure $share cg_noise_share_1g] 0.5 0.005]}

puts "case: power bench on 4 mA from 1.2 V, balanced at code 3"
set power [run_bench power power known_irinc.spice {{vdd 0 irinc} {vdd 0 irinc balance=3}}]
check "power 4.8 mW" {[near [figure $power power_mw] 4.8 0.002]}
check "power bench chooses code 3" {[figure $power trim_code] eq "3"}
check "power CG current 1 mA" {[near [figure $power cg_current_ma] 1.0 0.001]}
check "power CS current 3 mA" {[near [figure $power cs_current_ma] 3.0 0.001]}

puts "case: whole-macro bench on a part of 16.90 dB"
set whole [run_bench whole whole known_irinc.spice]
check "whole gain 16.90 dB" {[near [figure $whole gain_db] 16.902 0.05]}
check "whole supply at 1.2 V" {[near [figure $whole supply_end_v] 1.2 0.001]}

puts "case: 1 dB compression bench on tanh outputs limiting at 0.2 V"
set p1db [run_bench p1db p1db known_compressing_irinc.spice]
# solve the 1 dB point of tanh, then refer it to the source
set low 0.1
set high 3.0
for {set i 0} {$i < 60} {incr i} {
    set middle [expr {($low + $high)/2}]
    if {[tanh_compression_db $middle] < 1} {
        set low $middle
    } else {
        set high $middle
    }
}
set pin_amplitude [expr {$low*0.2/3.5}]
lassign [board_impedance 1e9 50] real imag
set omega [expr {2*acos(-1)*1e9}]
# rfin over source voltage is the pin impedance (50 ohm with the pad) over the loop impedance
lassign [complex_divide 0 [expr {-50/($omega*200e-15)}] 50 [expr {-1.0/($omega*200e-15)}]] pin_r pin_i
set loop_r [expr {$real + 50}]
lassign [complex_divide $pin_r $pin_i $loop_r $imag] ratio_r ratio_i
set source_amplitude [expr {$pin_amplitude/hypot($ratio_r, $ratio_i)}]
set expected_p1db [expr {10*log10($source_amplitude**2/(8*50)/1e-3)}]
puts "expected input 1 dB compression: $expected_p1db dBm"
check "1 dB compression within 0.5 dB" {[near [figure $p1db ip1db_dbm] $expected_p1db 0.5]}

puts "case: detector matching with slopes 1, 1.02 and 0.99"
set match [run_bench detector_match detector_match known_detectors.spice]
check "mismatch 3.03% with OUTN highest, tap lowest" {[near [figure $match mismatch_pct] 3.0303 0.01]}
set match [run_bench detector_match_order detector_match known_detectors.spice {{vdd 0 detectors} {vdd 0 detectors slope_p=0.99 slope_n=1 slope_r=1.02}}]
check "mismatch 3.03% with the tap highest, OUTP lowest" {[near [figure $match mismatch_pct] 3.0303 0.01]}
set match [run_bench detector_match_dead detector_match known_detectors.spice {{vdd 0 detectors} {vdd 0 detectors slope_p=0}}]
check "a dead detector gives no finite figure" {![string is double -strict [figure $match mismatch_pct]] || [figure $match mismatch_pct] > 1e6}

puts "case: off bench on a part that leaks 0.4 uA with EN low"
set off [run_bench off off known_switched_irinc.spice]
# The mixer loads' gate leakage adds about 5 nA from VDD through the loads.
check "off current 0.4 uA" {[near [figure $off off_current_ua] 0.4 0.01]}
check "on current 4 mA in test mode" {[near [figure $off on_current_ma] 4.0004 0.001]}
check "RFIN at 0 V when off" {[near [figure $off rfin_off_v] 0 0.001]}
check "OUTP at the supply when off" {[near [figure $off outp_off_v] 1.2 0.001]}
check "OUTN at the supply when off" {[near [figure $off outn_off_v] 1.2 0.001]}
check "detectors at 0 V when off" {[near [figure $off detector_off_max_mv] 0 0.01]}
check "no test tone at RFIN when off" {[near [figure $off rfin_test_tone_mv] 0 0.01]}
check "an antenna tone draws nothing more when off" {[near [figure $off off_antenna_0dbm_ua] 0.4 0.01]}
check "S11 of the bare pad when off near 0 dB" {[near [figure $off s11_off_max_db] 0 0.05]}
set leaky [run_bench off_leaky off known_switched_irinc.spice {{vdd 0 irinc} {vdd 0 irinc leak=0.6meg}}]
check "off current 2 uA" {[near [figure $leaky off_current_ua] 2.0 0.01]}
set gone [run_bench off_missing off absent_macro.spice]
check "a missing macro gives no off current" {[figure $gone off_current_ua] eq "missing"}

puts "case: wake-up bench on a part whose gain returns with a 0.3 us time constant"
# the last 20 ns window below 10^(-0.5/20) of the settled amplitude ends near tau ln(1/(1 - 0.9441))
set expected_wake [expr {0.3*log(1.0/(1 - pow(10, -0.5/20)))}]
puts "expected wake-up time: $expected_wake us"
set wake [run_bench wakeup wakeup known_switched_irinc.spice]
check "wake-up time of a 0.3 us return" {[near [figure $wake wake_time_us] $expected_wake 0.03]}
check "settled gain 16.90 dB from the pin" {[near [figure $wake settled_gain_db] 16.902 0.02]}
set slower [run_bench wakeup_slow wakeup known_switched_irinc.spice {{vdd 0 irinc} {vdd 0 irinc wake=0.45u}}]
check "wake-up time of a 0.45 us return" {[near [figure $slower wake_time_us] [expr {1.5*$expected_wake}] 0.04]}
set unsettled [run_bench wakeup_unsettled wakeup known_switched_irinc.spice {{vdd 0 irinc} {vdd 0 irinc wake=3u}}]
check "a return slower than the run gives no wake-up time" {[figure $unsettled wake_time_us] eq "missing"}
set never_off [run_bench wakeup_never_off wakeup known_switched_irinc.spice {{vdd 0 irinc} {vdd 0 irinc wake=1p}}]
check "a gain already there at EN's edge gives no wake-up time" {[figure $never_off wake_time_us] eq "missing"}

puts "case: settling bench on a code that settles with 100 ns and detectors of 5 ns"
# OUTP's rise is 1 + 0.05 (code - 8); within 0.05 dB of code 15 once the code passes 14.69
set expected_code [expr {100*log(15.0/(15 - ((1.35*pow(10, -0.005) - 1)/0.05 + 8)))}]
set expected_fall [expr {5*log(100)}]
puts "expected code settling $expected_code ns, tone fall $expected_fall ns"
set settle [run_bench settling settling known_switched_irinc.spice]
check "code step settling of a 100 ns code" {[near [figure $settle code_step_settling_ns] $expected_code 15]}
check "read at the tester's wait settled" {[near [figure $settle code_read_error_db] 0 0.002]}
check "tone fall of a 5 ns detector" {[near [figure $settle tone_fall_settling_ns] $expected_fall 3]}
check "nothing left at the tester's baseline read" {[near [figure $settle fall_residual_pct] 0 0.05]}
set slow_fall [run_bench settling_slow_fall settling known_switched_irinc.spice {{vdd 0 irinc} {vdd 0 irinc det_tau=30n}}]
set expected_residual [expr {100*3.0*(exp(-100/30.0) - exp(-110/30.0))}]
check "tone fall of a 30 ns detector" {[near [figure $slow_fall tone_fall_settling_ns] [expr {30*log(100)}] 5]}
check "residual of a 30 ns detector at the tester's read" {[near [figure $slow_fall fall_residual_pct] $expected_residual 0.15]}
set slow_code [run_bench settling_slow settling known_switched_irinc.spice {{vdd 0 irinc} {vdd 0 irinc code_tau=200n}}]
set expected_error [expr {10*log10((1 + 0.05*(15*(1 - exp(-995.0/200)) - 8))/1.35)}]
check "code step settling of a 200 ns code" {[near [figure $slow_code code_step_settling_ns] [expr {2*$expected_code}] 25]}
check "read error at the tester's wait of a 200 ns code" {[near [figure $slow_code code_read_error_db] $expected_error 0.003]}
set dead_code [run_bench settling_dead_code settling known_switched_irinc.spice {{vdd 0 irinc} {vdd 0 irinc code_gain=0}}]
check "a code that moves nothing gives no settling" {[figure $dead_code code_step_settling_ns] eq "missing"}

puts "case: outputs bench on 1 mA into 200 ohm and a CS current 1% a code from code 8"
set outputs [run_bench outputs outputs known_switched_irinc.spice]
foreach {code outn} {0 0.648 8 0.6 15 0.558} {
    check "OUTP at 1.0 V at code $code" {[near [figure $outputs outp_code${code}_v] 1.0 0.0005]}
    check "OUTN at $outn V at code $code" {[near [figure $outputs outn_code${code}_v] $outn 0.0005]}
    check "offset at code $code" {[near [figure $outputs offset_code${code}_mv] [expr {1000*(1.0 - $outn)}] 0.5]}
}
# 200 ohm in parallel with the coupling capacitor to the stand-in's ideal source
proc parallel_rc {frequency capacitance} {
    set reactance [expr {1.0/(2*acos(-1)*$frequency*$capacitance)}]
    expr {200*$reactance/hypot(200, $reactance)}
}
check "OUTP impedance at 0.2 GHz" {[near [figure $outputs zout_p_0g2_ohm] [parallel_rc 0.2e9 1e-9] 0.002]}
check "OUTN impedance at 0.2 GHz, twice OUTP's" {[near [figure $outputs zout_n_0g2_ohm] [parallel_rc 0.2e9 0.5e-9] 0.004]}
check "OUTP impedance at 1.5 GHz" {[near [figure $outputs zout_p_1g5_ohm] [parallel_rc 1.5e9 1e-9] 0.001]}
# VDD reaches each output through its 200 ohm load against the coupling capacitor, and OUTP
# through the coupled source as well
proc supply_gain_db {frequency coupling} {
    set omega [expr {2*acos(-1)*$frequency}]
    set xp [expr {-1.0/($omega*1e-9)}]
    set xn [expr {-1.0/($omega*0.5e-9)}]
    # Z/(200 + Z) for a reactance x is (x^2 + j 200 x)/(200^2 + x^2)
    set denominator_p [expr {40000 + $xp*$xp}]
    set denominator_n [expr {40000 + $xn*$xn}]
    set real [expr {($xp*$xp + $coupling*200*200)/$denominator_p - $xn*$xn/$denominator_n}]
    set imag [expr {(200*$xp - $coupling*200*$xp)/$denominator_p - 200*$xn/$denominator_n}]
    expr {20*log10(hypot($real, $imag))}
}
set expected_1m [supply_gain_db 1e6 0.1]
set expected_1g [supply_gain_db 1e9 0.1]
puts "expected supply gain $expected_1m dB at 1 MHz, $expected_1g dB at 1 GHz"
check "supply to output at 1 MHz" {[near [figure $outputs supply_to_output_1m_db] $expected_1m 0.05]}
check "supply to output at 1 GHz" {[near [figure $outputs supply_to_output_1g_db] $expected_1g 0.05]}
check "supply to output, highest from 1 MHz up" {[figure $outputs supply_to_output_max_db] >= $expected_1m - 0.05}
set coupled [run_bench outputs_coupled outputs known_switched_irinc.spice {{vdd 0 irinc} {vdd 0 irinc supply_coupling=0.2}}]
check "twice the coupling at 1 GHz" {[near [figure $coupled supply_to_output_1g_db] [supply_gain_db 1e9 0.2] 0.05]}
check "twice the coupling at 1 MHz" {[near [figure $coupled supply_to_output_1m_db] [supply_gain_db 1e6 0.2] 0.05]}

puts "case: detectors alone with slopes 1, 1.02 and 0.99"
set rise [run_bench detector_rise detector_rise known_detectors.spice]
check "block bench mismatch 3.03%" {[near [figure $rise mismatch_pct] 3.0303 0.01]}
set rise [run_bench detector_rise_order detector_rise known_detectors.spice {{vdd 0 detectors} {vdd 0 detectors slope_p=0.99 slope_n=1 slope_r=1.02}}]
check "block bench mismatch 3.03% in the other order" {[near [figure $rise mismatch_pct] 3.0303 0.01]}
set rise [run_bench detector_rise_dead detector_rise known_detectors.spice {{vdd 0 detectors} {vdd 0 detectors slope_r=0}}]
check "a dead tap detector gives no finite figure" {![string is double -strict [figure $rise mismatch_pct]] || [figure $rise mismatch_pct] > 1e6}

puts "case: bias bench with a 24 kohm copy, 25 uA"
set copy {{XMCOPY copy vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2} {RCOPY vdd copy 24k}}
set bias [run_bench bias_current bias_current known_blocks.spice $copy]
check "copy current 25 uA" {[near [figure $bias iu_ua] 25.0 0.01]}
check "error against the tt design value 24.9718 uA" {[near [figure $bias iu_error_pct] 0.1129 0.005]}
set bias [run_bench bias_current_ss_cold bias_current known_blocks.spice $copy -20 1.08]
check "error against the ss_cold design value 16.7386 uA" {[near [figure $bias iu_error_pct] 49.355 0.01]}
set bias [run_bench bias_current_ff_cold bias_current known_blocks.spice $copy -20 1.32]
check "error against the ff_cold design value 24.0804 uA" {[near [figure $bias iu_error_pct] 3.8189 0.01]}
set bias [run_bench bias_current_dead bias_current known_blocks.spice {{XMCOPY copy vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2} {RCOPY vdd copy 24meg}}]
check "a loop with no current gives no figure" {[figure $bias iu_error_pct] eq "missing"}

puts "case: injection bench on a 1 mS injector and a tenth tap"
# RFIN is loaded by 50 ohm, by 50 ohm in series with 0.3 pF and by the stand-in's 20 fF
proc injection_ratio {frequency} {
    set omega [expr {2*acos(-1)*$frequency}]
    # admittance of the three branches
    set g [expr {1.0/50}]
    set b [expr {$omega*20e-15}]
    set xc [expr {-1.0/($omega*0.3e-12)}]
    set denominator [expr {2500 + $xc*$xc}]
    set g [expr {$g + 50/$denominator}]
    set b [expr {$b - $xc/$denominator}]
    expr {1e-3/hypot($g, $b)/0.1}
}
set expected [injection_ratio 1e9]
puts "expected ratio $expected"
set injection [run_bench injection injection known_blocks.spice]
check "ratio of RFIN over TAP" {[near [figure $injection ratio] $expected 0.0005]}
check "error against the tt design value 0.37996" {[near [figure $injection ratio_error_pct] [expr {100*abs($expected/0.37996 - 1)}] 0.05]}
check "spread against the tt design value" {[near [figure $injection ratio_spread_pct] [expr {100*($expected/0.37996 - 1)}] 0.05]}
check "normal-mode capacitance 20 fF" {[near [figure $injection rfin_cap_ff] 20.0 0.01]}
set injection [run_bench injection_ss_hot injection known_blocks.spice {} 85 1.08]
check "error against the ss_hot design value 0.34248" {[near [figure $injection ratio_error_pct] [expr {100*abs($expected/0.34248 - 1)}] 0.05]}
set injection [run_bench injection_cap injection known_blocks.spice {{vdd 0 test_atten} {vdd 0 test_atten cin=40f}}]
check "twice the capacitance reads 40 fF" {[near [figure $injection rfin_cap_ff] 40.0 0.02]}
set injection [run_bench injection_dead injection known_blocks.spice {{vdd 0 test_atten} {vdd 0 test_atten tap_gain=0}}]
check "a dead tap gives no finite ratio" {![string is double -strict [figure $injection ratio]] || [figure $injection ratio] > 1e6}

puts "case: start-up bench on a macro that settles to its operating current"
set startup [run_bench startup startup known_startup_irinc.spice]
check "reference supply current 6 mA" {[near [figure $startup reference_supply_ma] 6.0 0.001]}
check "current ratio 1 after every ramp and edge" {[near [figure $startup current_ratio] 1.0 0.001]}
set startup [run_bench startup_half startup known_startup_irinc.spice {{vdd 0 irinc} {vdd 0 irinc settle=0.5}}]
check "half the current after the ramps reads 0.5" {[near [figure $startup current_ratio] 0.5 0.001]}
set startup [run_bench startup_dead startup known_startup_irinc.spice {{vdd 0 irinc} {vdd 0 irinc load=2000}}]
check "a reference point with no core current gives no figure" {[figure $startup current_ratio] eq "missing"}

finish
