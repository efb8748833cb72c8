# Tester trim procedure

namespace eval procedure {
    # rises must lie within this window of typical, in dB of detector rise
    variable window_db 3.0
    # residual imbalance after the search, in dB
    variable residual_limit_db 0.4
    # a baseline may move this share of its typical rise between start and end
    variable baseline_tolerance 0.1
    # waits of the tester: after EN and TEST_EN rise with code 8 set, after a code change (the
    # CS gate settles through R_G and C_C), after the tone starts (the detectors settle), after
    # it stops (the shared detector bias recovers), then the lengths of a reading with the
    # tone on and of a baseline
    variable enable_wait_ns 5000
    variable code_wait_ns 1000
    variable tone_wait_ns 50
    variable fall_wait_ns 100
    variable read_ns 10000
    variable baseline_ns 50000
}

# Parse the readings that a deck printed as "reading NAME = VALUE"
proc procedure::parse_readings {text names} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*reading\s+(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "ngspice printed a reading of $name that is not a number: $value"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "ngspice output has no reading of $name"
        }
    }
    return $values
}

# Subtract baselines from readings
proc procedure::rises {baseline reading} {
    set result [dict create]
    foreach name {detp detn detr} {
        dict set result $name [expr {[dict get $reading $name] - [dict get $baseline $name]}]
    }
    return $result
}

# Signed output imbalance from two square-law rises, positive when OUTP is larger
proc procedure::imbalance_db {rises} {
    set rise_p [dict get $rises detp]
    set rise_n [dict get $rises detn]
    if {$rise_p <= 0 || $rise_n <= 0} {
        error "an output detector did not rise (detp $rise_p, detn $rise_n)"
    }
    return [expr {10.0*log10($rise_p/$rise_n)}]
}

# Check each rise against its typical value
proc procedure::check_window {rises typical} {
    variable window_db
    foreach name {detp detn detr} {
        set rise [dict get $rises $name]
        set expected [dict get $typical $name]
        if {$rise <= 0} {
            return "$name did not rise ($rise V)"
        }
        set offset [expr {10.0*log10($rise/$expected)}]
        if {abs($offset) > $window_db} {
            return [format "%s rise %.4g V is %.1f dB from typical %.4g V" $name $rise $offset $expected]
        }
    }
    return ""
}

# Gain from the pin, estimated as injection ratio times the root of output over tap rises
proc procedure::gain_estimate_db {rises injection_ratio} {
    set rise_r [dict get $rises detr]
    if {$rise_r <= 0} {
        error "the tap detector did not rise ($rise_r V)"
    }
    set sum [expr {sqrt([dict get $rises detp]/$rise_r) + sqrt([dict get $rises detn]/$rise_r)}]
    return [expr {20.0*log10($sum/$injection_ratio)}]
}

# Run steps 1 to 5 against a reader
# The reader is a command prefix called with a code and "off" or "on"; it returns the three
# detector readings. Readings of a code are cached, because a fresh operating point makes a
# repeated read in simulation exactly equal to the first.
proc procedure::run {reader typical injection_ratio} {
    variable residual_limit_db
    variable baseline_tolerance
    set cache [dict create]
    set result [dict create verdict pass reason "" reads 0]

    # step 1: baselines at code 8, tone off
    puts "tester: baselines at code 8"
    set baseline [{*}$reader 8 off]
    dict incr result reads

    # step 2: rises at code 8
    puts "tester: rises at code 8"
    set reading [{*}$reader 8 on]
    dict incr result reads
    dict set cache 8 [rises $baseline $reading]
    set rises8 [dict get $cache 8]
    set problem [check_window $rises8 $typical]
    if {$problem ne ""} {
        dict set result verdict reject
        dict set result reason "step 2: $problem"
        return $result
    }
    dict set result untrimmed_db [imbalance_db $rises8]

    # step 3: successive approximation from the MSB, then the neighbours
    set code 0
    foreach bit {3 2 1 0} {
        set trial [expr {$code | (1 << $bit)}]
        if {![dict exists $cache $trial]} {
            dict set cache $trial [rises $baseline [{*}$reader $trial on]]
            dict incr result reads
        }
        set imbalance [imbalance_db [dict get $cache $trial]]
        puts [format "tester: code %2d imbalance %+.3f dB" $trial $imbalance]
        # OUTP larger means the CS path is short of gain, so keep the bit
        if {$imbalance >= 0} {
            set code $trial
        }
    }
    set best $code
    set best_size 1e9
    foreach candidate [list [expr {$code - 1}] $code [expr {$code + 1}]] {
        if {$candidate < 0 || $candidate > 15} {
            continue
        }
        if {![dict exists $cache $candidate]} {
            dict set cache $candidate [rises $baseline [{*}$reader $candidate on]]
            dict incr result reads
        }
        set size [expr {abs([imbalance_db [dict get $cache $candidate]])}]
        if {$size < $best_size} {
            set best $candidate
            set best_size $size
        }
    }
    dict set result code $best

    # step 4: residual at the chosen code
    set final [dict get $cache $best]
    set residual [imbalance_db $final]
    dict set result residual_db $residual
    puts [format "tester: chosen code %d, residual %+.3f dB" $best $residual]
    if {abs($residual) > $residual_limit_db} {
        dict set result verdict reject
        dict set result reason [format "step 4: residual %.2f dB exceeds %.2f dB" $residual $residual_limit_db]
    } elseif {$best == 15 && $residual > 0} {
        dict set result verdict reject
        dict set result reason "step 4: balance lies beyond code 15"
    } elseif {$best == 0 && $residual < 0} {
        dict set result verdict reject
        dict set result reason "step 4: balance lies below code 0"
    }

    # step 5: gain from the detectors, then the baselines again
    dict set result gain_db [gain_estimate_db $final $injection_ratio]
    set end [{*}$reader $best off]
    dict incr result reads
    foreach name {detp detn detr} {
        set drift [expr {abs([dict get $end $name] - [dict get $baseline $name])}]
        if {$drift > $baseline_tolerance*[dict get $typical $name] && [dict get $result verdict] eq "pass"} {
            dict set result verdict reject
            dict set result reason [format "step 5: %s baseline moved %.4g V" $name $drift]
        }
    }
    return $result
}
