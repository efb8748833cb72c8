# Model parameter fits and measurements

namespace eval fit {
    variable pi 3.14159265358979
    variable boltzmann 1.380649e-23
}

# Check a word as a finite number
proc fit::number {word context} {
    if {![string is double -strict $word] || [string match -nocase *nan* $word]
            || [string match -nocase *inf* $word]} {
        error "$context: '$word' is not a number"
    }
    return [expr {double($word)}]
}

# Read "TAG name value name value ..." lines into a list of dicts
proc fit::records {text tag names} {
    set records {}
    foreach line [split $text \n] {
        set words [regexp -inline -all {\S+} $line]
        if {[lindex $words 0] ne $tag} {
            continue
        }
        set pairs [lrange $words 1 end]
        if {[llength $pairs] % 2 != 0} {
            error "a $tag line cannot be read: $line"
        }
        set record [dict create]
        foreach {name value} $pairs {
            dict set record $name [number $value "$tag line, $name"]
        }
        foreach name $names {
            if {![dict exists $record $name]} {
                error "a $tag line has no $name: $line"
            }
        }
        lappend records $record
    }
    if {[llength $records] == 0} {
        error "the output has no $tag line"
    }
    return $records
}

# Index of the value of least magnitude, the first of equals
proc fit::least_index {values} {
    if {[llength $values] == 0} {
        error "no values to choose from"
    }
    set best 0
    set index 0
    foreach value $values {
        number $value "a value to choose from"
        if {abs($value) < abs([lindex $values $best])} {
            set best $index
        }
        incr index
    }
    return $best
}

# Largest magnitude of the differences of two lists, pair by pair
proc fit::worst_difference {first second} {
    if {[llength $first] == 0 || [llength $first] != [llength $second]} {
        error "worst difference needs two lists of the same length, got [llength $first] and [llength $second]"
    }
    set worst 0.0
    foreach a $first b $second {
        set worst [expr {max($worst, abs([number $a "a compared value"] - [number $b "a compared value"]))}]
    }
    return $worst
}

# Magnitude and phase in degrees of a phasor {re im}
proc fit::magnitude {phasor} {
    lassign $phasor re im
    return [expr {hypot($re, $im)}]
}

proc fit::phase_deg {phasor} {
    variable pi
    lassign $phasor re im
    return [expr {atan2($im, $re)*180.0/$pi}]
}

proc fit::ratio {numerator denominator} {
    lassign $numerator a b
    lassign $denominator c d
    set size [expr {double($c)*$c + double($d)*$d}]
    if {$size == 0.0} {
        error "division by a zero phasor"
    }
    return [list [expr {($a*$c + $b*$d)/$size}] [expr {($b*$c - $a*$d)/$size}]]
}

proc fit::difference {first second} {
    return [list [expr {[lindex $first 0] - [lindex $second 0]}] [expr {[lindex $first 1] - [lindex $second 1]}]]
}

# One pole through a path's gain at one frequency: G = G0/(1 + j f/fp)
# An inverting path is passed negated. A lead or a lag of 90 degrees or more has no such fit.
proc fit::one_pole {phasor hz} {
    variable pi
    set lag [expr {-[phase_deg $phasor]}]
    if {$lag <= 0.0 || $lag >= 90.0} {
        error [format "a one-pole fit needs a lag between 0 and 90 degrees, the path has %.2f" $lag]
    }
    set pole [expr {$hz/tan($lag*$pi/180.0)}]
    set gain [expr {[magnitude $phasor]/cos($lag*$pi/180.0)}]
    return [dict create gain $gain pole_hz $pole]
}

# Fundamental of tanh(u sin x) over u, the gain ratio of a tanh limit at drive u
proc fit::tanh_ratio {u} {
    variable pi
    set points 256
    set sum 0.0
    for {set k 0} {$k < $points} {incr k} {
        set angle [expr {2.0*$pi*($k + 0.5)/$points}]
        set sum [expr {$sum + tanh($u*sin($angle))*sin($angle)}]
    }
    return [expr {2.0*$sum/$points/$u}]
}

# Limit of a tanh path that gives the measured gain ratio at a drive amplitude
# A ratio of 1 or more (no compression, or expansion) gives the limit at 50 times the output
# swing, where the path compresses by less than 0.001 dB.
proc fit::tanh_limit {gain amplitude ratio} {
    if {$gain <= 0 || $amplitude <= 0 || $ratio <= 0} {
        error "a tanh fit needs a positive gain, amplitude and ratio"
    }
    if {$ratio >= 0.99999} {
        return [expr {50.0*$gain*$amplitude}]
    }
    if {$ratio < 0.05} {
        error [format "gain ratio %.4f is beyond a tanh fit" $ratio]
    }
    set low 1e-3
    set high 40.0
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {0.5*($low + $high)}]
        if {[tanh_ratio $middle] > $ratio} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {$gain*$amplitude/(0.5*($low + $high))}]
}

# Read ngspice wrdata columns "t v t v ..." into a time list and value lists
proc fit::read_columns {path count} {
    if {![file exists $path]} {
        error "waveform file $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set times {}
    set columns [lrepeat $count {}]
    foreach line [split $text \n] {
        set words [regexp -inline -all {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != 2*$count} {
            error "$path: a line has [llength $words] columns, not [expr {2*$count}]: $line"
        }
        lappend times [number [lindex $words 0] $path]
        for {set k 0} {$k < $count} {incr k} {
            lset columns $k [concat [lindex $columns $k] [number [lindex $words [expr {2*$k + 1}]] $path]]
        }
    }
    if {[llength $times] < 2} {
        error "$path holds no waveform"
    }
    return [list $times $columns]
}

# Mean of a waveform between two times
proc fit::mean_between {times values start stop} {
    set sum 0.0
    set count 0
    foreach t $times v $values {
        if {$t >= $start && $t <= $stop} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    if {$count == 0} {
        error "no samples between $start and $stop"
    }
    return [expr {$sum/$count}]
}

# First time after start that a waveform reaches a level, going the way of the level from its start value
proc fit::crossing_time {times values start level} {
    set previous_t ""
    foreach t $times v $values {
        if {$t < $start} {
            continue
        }
        if {$previous_t eq ""} {
            set rising [expr {$level >= $v}]
        } elseif {($rising && $v >= $level) || (!$rising && $v <= $level)} {
            if {$v == $previous_v} {
                return $previous_t
            }
            return [expr {$previous_t + ($t - $previous_t)*double($level - $previous_v)/($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return ""
}

# Time after start by which a waveform stays within band of final, or "" if it never does
proc fit::settling_time {times values start final band} {
    set settled ""
    foreach t $times v $values {
        if {$t < $start} {
            continue
        }
        if {abs($v - $final) > $band} {
            set settled ""
        } elseif {$settled eq ""} {
            set settled $t
        }
    }
    if {$settled eq ""} {
        return ""
    }
    return [expr {$settled - $start}]
}

# One-sided noise density at a lock-in's frequency from windows of length T
# Each window's in-phase and quadrature parts have variance density / T.
proc fit::noise_density {windows window_s} {
    set count [llength $windows]
    if {$count < 10} {
        error "a noise density needs at least 10 windows, got $count"
    }
    foreach part {0 1} {
        set sum 0.0
        foreach window $windows {
            set sum [expr {$sum + [lindex $window $part]}]
        }
        set mean($part) [expr {$sum/$count}]
        set squares 0.0
        foreach window $windows {
            set squares [expr {$squares + ([lindex $window $part] - $mean($part))**2}]
        }
        set variance($part) [expr {$squares/($count - 1)}]
    }
    return [expr {$window_s*($variance(0) + $variance(1))/2.0}]
}

# Noise figure of a noise density at the pin, with the source's 290 K noise divided to the pin
proc fit::noise_figure_db {pin_density source_ohm pin_over_source} {
    variable boltzmann
    set source_density [expr {4.0*$boltzmann*290.0*$source_ohm*$pin_over_source**2}]
    return [expr {10.0*log10(1.0 + $pin_density/$source_density)}]
}

# Input level of 1 dB compression from gains at rising levels, the first level as reference
proc fit::compression_point {levels gains} {
    if {[llength $levels] != [llength $gains] || [llength $levels] < 2} {
        error "compression needs two or more levels, each with a gain"
    }
    set reference [lindex $gains 0]
    set previous_level [lindex $levels 0]
    set previous_compression 0.0
    foreach level [lrange $levels 1 end] gain [lrange $gains 1 end] {
        set compression [expr {$reference - $gain}]
        if {$compression >= 1.0} {
            return [expr {$previous_level + ($level - $previous_level)*(1.0 - $previous_compression)
                          /($compression - $previous_compression)}]
        }
        set previous_level $level
        set previous_compression $compression
    }
    return ""
}

# Amplitude of a tone in {t v} rows, fitted with a level and a slope
proc fit::tone_amplitude {rows hz start} {
    variable pi
    if {[llength $rows] < 5} {
        error "a tone fit needs five or more samples, got [llength $rows]"
    }
    set size 4
    set normal [lrepeat $size [lrepeat [expr {$size + 1}] 0.0]]
    foreach row $rows {
        lassign $row t v
        set v [number $v "a waveform sample"]
        set x [expr {$t - $start}]
        set basis [list 1.0 $x [expr {cos(2*$pi*$hz*$t)}] [expr {sin(2*$pi*$hz*$t)}]]
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $basis $i]*[lindex $basis $j]}]
            }
            lset normal $i $size [expr {[lindex $normal $i $size] + [lindex $basis $i]*$v}]
        }
    }
    # solve by elimination with partial pivoting
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $normal $i $k]) > abs([lindex $normal $pivot $k])} {
                set pivot $i
            }
        }
        if {[lindex $normal $pivot $k] == 0.0} {
            error "the samples cannot resolve a tone at $hz Hz"
        }
        set swap [lindex $normal $k]
        lset normal $k [lindex $normal $pivot]
        lset normal $pivot $swap
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $k} {
                continue
            }
            set factor [expr {[lindex $normal $i $k]/[lindex $normal $k $k]}]
            for {set j $k} {$j <= $size} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] - $factor*[lindex $normal $k $j]}]
            }
        }
    }
    set cosine [expr {[lindex $normal 2 $size]/[lindex $normal 2 2]}]
    set sine [expr {[lindex $normal 3 $size]/[lindex $normal 3 3]}]
    return [expr {hypot($cosine, $sine)}]
}

# Time after an edge by which windowed amplitudes {end amplitude} stay within a band in dB of
# their mean from settled_from on. The amplitude must have been outside the band after the edge,
# and must hold within a fifth of the band from settled_from on.
proc fit::wake_time {amplitudes edge settled_from band_db} {
    set sum 0.0
    set count 0
    foreach point $amplitudes {
        lassign $point t amplitude
        number $amplitude "a window amplitude"
        if {$t > $settled_from} {
            set sum [expr {$sum + $amplitude}]
            incr count
        }
    }
    if {$count < 2} {
        error "no settled windows after [expr {$settled_from*1e6}] us"
    }
    set settled [expr {$sum/$count}]
    if {$settled <= 0} {
        error "the settled amplitude is zero"
    }
    # the settled windows themselves must hold within a fifth of the band
    foreach point $amplitudes {
        lassign $point t amplitude
        if {$t > $settled_from && abs(20*log10(max($amplitude, 1e-30)/$settled)) > $band_db/5.0} {
            error [format "the amplitude is still moving at %.3f us, after the settled window began" [expr {$t*1e6}]]
        }
    }
    set low [expr {$settled*10**(-$band_db/20.0)}]
    set high [expr {$settled*10**($band_db/20.0)}]
    set last_out ""
    foreach point $amplitudes {
        lassign $point t amplitude
        if {$t > $edge && ($amplitude < $low || $amplitude > $high)} {
            set last_out $t
        }
    }
    if {$last_out eq ""} {
        error "the amplitude was within $band_db dB of its settled value from the edge on"
    }
    if {$last_out >= $settled_from} {
        error [format "the amplitude left %.2f dB of its settled value at %.3f us, after the settled window began" \
            $band_db [expr {$last_out*1e6}]]
    }
    return [expr {$last_out - $edge}]
}
