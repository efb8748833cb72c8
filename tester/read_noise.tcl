# Detector read noise from .noise spectra

namespace eval read_noise {
    variable pi 3.14159265358979
    # spectrum cells a decade, after log-log interpolation of ngspice's points
    variable cells_per_decade 200
}

# Read a spectrum that ngspice's wrdata wrote, "frequency density" on each line
# Lines that start with # are comments.
proc read_noise::parse_spectrum {text} {
    set points {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match "#*" [string trim $line]]} {
            continue
        }
        set words [regexp -inline -all {\S+} $line]
        if {[llength $words] != 2} {
            error "a spectrum line cannot be read: $line"
        }
        foreach word $words {
            if {![string is double -strict $word] || [string match -nocase *nan* $word]
                    || [string match -nocase *inf* $word]} {
                error "a spectrum line holds a value that is not a number: $line"
            }
        }
        lassign $words frequency density
        if {$frequency <= 0 || $density < 0} {
            error "a spectrum line holds a frequency or density out of range: $line"
        }
        if {[llength $points] > 0 && $frequency <= [lindex $points end 0]} {
            error "the spectrum's frequencies do not rise at: $line"
        }
        lappend points [list [expr {double($frequency)}] [expr {double($density)}]]
    }
    if {[llength $points] < 20} {
        error "the spectrum holds [llength $points] points, fewer than 20"
    }
    return $points
}

# Mean of 1 - cos(omega tau) over omega in [low, high]
# Written as 2 sin^2 at the middle plus a width term, so that it stays exact at small omega tau.
proc read_noise::mean_versine {low high tau} {
    set middle [expr {0.5*($low + $high)}]
    set half [expr {0.5*($high - $low)*abs($tau)}]
    if {$half < 1e-3} {
        set sinc_loss [expr {$half*$half/6.0 - $half**4/120.0}]
    } else {
        set sinc_loss [expr {1.0 - sin($half)/$half}]
    }
    return [expr {2.0*sin(0.5*$middle*$tau)**2 + cos($middle*$tau)*$sinc_loss}]
}

# Variance of the difference of two boxcar averages of a noise with a one-sided spectrum
# The first average lasts first_s, the second second_s, and their centres lie apart_s apart.
# Each cell's kernel is the cell mean of |H2 exp(-j omega apart) - H1|^2, so the ripple of a
# long spacing is averaged where the cells cannot follow it.
proc read_noise::difference_variance {points first_s second_s apart_s} {
    variable pi
    variable cells_per_decade
    if {$first_s <= 0 || $second_s <= 0 || $apart_s < 0} {
        error "read lengths must be positive and their spacing not negative ($first_s s, $second_s s, $apart_s s)"
    }
    set sum_half [expr {0.5*($first_s + $second_s)}]
    set difference_half [expr {0.5*($first_s - $second_s)}]
    set cross [expr {2.0/($first_s*$second_s)}]
    set variance 0.0
    foreach lower [lrange $points 0 end-1] upper [lrange $points 1 end] {
        lassign $lower f_low s_low
        lassign $upper f_high s_high
        set cells [expr {max(1, int(ceil($cells_per_decade*log10($f_high/$f_low))))}]
        set ratio [expr {pow($f_high/$f_low, 1.0/$cells)}]
        for {set i 0} {$i < $cells} {incr i} {
            set a [expr {$f_low*pow($ratio, $i)}]
            set b [expr {$a*$ratio}]
            set middle [expr {sqrt($a*$b)}]
            # density interpolated in log-log, zero stays zero
            if {$s_low > 0 && $s_high > 0} {
                set density [expr {exp(log($s_low) + log($s_high/$s_low)*log($middle/$f_low)/log($f_high/$f_low))}]
            } else {
                set density [expr {$s_low + ($s_high - $s_low)*($middle - $f_low)/($f_high - $f_low)}]
            }
            set omega_a [expr {2.0*$pi*$a}]
            set omega_b [expr {2.0*$pi*$b}]
            set kernel [expr {2.0/$first_s**2*[mean_versine $omega_a $omega_b $first_s]
                + 2.0/$second_s**2*[mean_versine $omega_a $omega_b $second_s]
                - $cross*([mean_versine $omega_a $omega_b [expr {$apart_s + $sum_half}]]
                    + [mean_versine $omega_a $omega_b [expr {$apart_s - $sum_half}]]
                    - [mean_versine $omega_a $omega_b [expr {$apart_s + $difference_half}]]
                    - [mean_versine $omega_a $omega_b [expr {$apart_s - $difference_half}]])}]
            set omega [expr {2.0*$pi*$middle}]
            set variance [expr {$variance + $density**2*max($kernel, 0.0)/($omega*$omega)*($b - $a)}]
        }
    }
    return $variance
}

# Rms of the difference of two reads, in the density's unit times root hertz
proc read_noise::difference_rms {points first_s second_s apart_s} {
    expr {sqrt([difference_variance $points $first_s $second_s $apart_s])}
}

# Upper tail of the unit normal, fractional error under 1.2e-7 (erfc by Chebyshev fit)
proc read_noise::upper_tail {x} {
    set z [expr {abs($x)/sqrt(2.0)}]
    set t [expr {1.0/(1.0 + 0.5*$z)}]
    set erfc [expr {$t*exp(-$z*$z - 1.26551223 + $t*(1.00002368 + $t*(0.37409196 + $t*(0.09678418
        + $t*(-0.18628806 + $t*(0.27886807 + $t*(-1.13520398 + $t*(1.48851587
        + $t*(-0.82215223 + $t*0.17087277)))))))))}]
    if {$x >= 0} {
        return [expr {0.5*$erfc}]
    }
    return [expr {1.0 - 0.5*$erfc}]
}

# Share of parts whose baseline check trips on noise alone, summed over the detectors
# The sum bounds the share from above whatever the detectors' correlation.
proc read_noise::reject_share {ratios} {
    if {[llength $ratios] == 0} {
        error "no detector ratios to judge"
    }
    set share 0.0
    foreach ratio $ratios {
        if {![string is double -strict $ratio] || $ratio < 0} {
            error "a noise-to-tolerance ratio is not a number: $ratio"
        }
        if {$ratio > 0} {
            set share [expr {$share + 2.0*[upper_tail [expr {1.0/$ratio}]]}]
        }
    }
    return [expr {min($share, 1.0)}]
}

# Largest value of a dict, with its key
proc read_noise::worst {values} {
    if {[dict size $values] == 0} {
        error "no values to judge"
    }
    set worst_key ""
    set worst_value -1e300
    dict for {key value} $values {
        if {$value > $worst_value} {
            set worst_key $key
            set worst_value $value
        }
    }
    return [list $worst_key $worst_value]
}

# Change of DETP less DETN rises for one code step at the chosen code, smaller neighbour
# Rises is a dict of code to rise dicts; at least one neighbour of the code must be in it.
proc read_noise::code_step {rises code} {
    if {![dict exists $rises $code]} {
        error "no rises at the chosen code $code"
    }
    set centre [expr {[dict get $rises $code detp] - [dict get $rises $code detn]}]
    set steps {}
    foreach neighbour [list [expr {$code - 1}] [expr {$code + 1}]] {
        if {[dict exists $rises $neighbour]} {
            lappend steps [expr {abs([dict get $rises $neighbour detp] - [dict get $rises $neighbour detn] - $centre)}]
        }
    }
    if {[llength $steps] == 0} {
        error "no rises at a neighbour of code $code"
    }
    set step [tcl::mathfunc::min {*}$steps]
    if {$step <= 0} {
        error "a code step at code $code moved the rises by nothing"
    }
    return $step
}
