#!/usr/bin/env tclsh
# Datasheet curves from a sign-off run

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model parameters.tcl]
set corners {tt ss_hot ss_cold ff_cold}
set band_points 27
set band_start_hz 0.2e9
set band_stop_hz 1.5e9
set codes 16
set transfer_scales 6
set colours {tt #000000 ss_hot #d62728 ss_cold #1f77b4 ff_cold #2ca02c}
set point_types {tt 7 ss_hot 5 ss_cold 9 ff_cold 13}
set detector_colours {p #d62728 n #1f77b4 r #2ca02c}
set detector_names {p OUTP n OUTN r tap}

proc progress {message} {
    puts "datasheet_plots: $message"
}

# Read one finite number, or name the place that holds it
proc number {text where} {
    if {![string is double -strict $text]
            || [catch {expr {abs($text) < Inf}} finite] || !$finite} {
        error "$where: cannot read \"$text\" as a number"
    }
    return [expr {double($text)}]
}

proc code_number {text where} {
    if {![string is integer -strict $text] || $text < 0 || $text >= $::codes} {
        error "$where: \"$text\" is not a trim code from 0 to [expr {$::codes - 1}]"
    }
    return [expr {int($text)}]
}

proc read_lines {path} {
    if {![file isdirectory [file dirname $path]]} {
        error "folder [file dirname $path] is missing"
    }
    if {![file isfile $path]} {
        error "file $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [split [string map {\r ""} $text] \n]
}

# Read a row's limit from the project's copy of the lock
proc limit {row bound} {
    set path [file join $::root signoff irinc.limits.toml]
    set text [string map {"\[\[spec\]\]" "\u0001"} [join [read_lines $path] \n]]
    foreach block [lrange [split $text "\u0001"] 1 end] {
        if {[regexp -line "^name = \"$row\"\\s*$" $block]
                && [regexp -line "^$bound = (\\S+)\\s*$" $block -> value]} {
            return [number $value "$path, row $row, $bound"]
        }
    }
    error "$path has no $bound for row $row"
}

# Read a wrdata band, a frequency and value pair for each vector on every line
proc read_band {path names} {
    progress "reading $path"
    set columns [expr {2*[llength $names]}]
    set frequencies {}
    foreach name $names {
        set values($name) {}
    }
    set number 0
    foreach line [read_lines $path] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "$path line $number: [llength $fields] columns where $columns were expected"
        }
        set frequency [number [lindex $fields 0] "$path line $number"]
        set index 0
        foreach name $names {
            set column_frequency [number [lindex $fields $index] "$path line $number"]
            if {abs($column_frequency - $frequency) > 1e-6*$frequency} {
                error "$path line $number: the frequency columns disagree"
            }
            lappend values($name) [number [lindex $fields [expr {$index + 1}]] "$path line $number"]
            incr index 2
        }
        lappend frequencies $frequency
    }
    if {[llength $frequencies] != $::band_points} {
        error "$path holds [llength $frequencies] points where $::band_points were expected"
    }
    if {abs([lindex $frequencies 0] - $::band_start_hz) > 1e3
            || abs([lindex $frequencies end] - $::band_stop_hz) > 1e3} {
        error "$path does not run from 0.2 to 1.5 GHz"
    }
    set result [dict create frequency $frequencies]
    foreach name $names {
        dict set result $name $values($name)
    }
    return $result
}

# Read the signed imbalance at each code and the held code from the trim search
proc read_trim {path} {
    progress "reading $path"
    set imbalance [dict create]
    set held ""
    set number 0
    foreach line [read_lines $path] {
        incr number
        set line [string trim $line]
        if {[regexp {^code (\S+): imbalance (\S+) dB at 1 GHz, OUTP over OUTN$} $line -> code value]} {
            set code [code_number $code "$path line $number"]
            if {[dict exists $imbalance $code]} {
                error "$path line $number: code $code appears twice"
            }
            dict set imbalance $code [number $value "$path line $number"]
        } elseif {[regexp {^trim_code = (\S+)$} $line -> code]} {
            if {$held ne ""} {
                error "$path line $number: a second trim_code line"
            }
            set held [code_number $code "$path line $number"]
        }
    }
    for {set code 0} {$code < $::codes} {incr code} {
        if {![dict exists $imbalance $code]} {
            error "$path has no imbalance line for code $code"
        }
    }
    if {$held eq ""} {
        error "$path has no trim_code line"
    }
    return [dict create imbalance $imbalance held $held]
}

# Read the detector transfer and the model's imbalance at each code
proc read_model_log {path} {
    progress "reading $path"
    set transfer {}
    set imbalance [dict create]
    set number 0
    set pattern {^model: detector transfer scale (\S+) amplitude_p (\S+) rise_p (\S+) amplitude_n (\S+) rise_n (\S+) amplitude_r (\S+) rise_r (\S+)$}
    foreach line [read_lines $path] {
        incr number
        set line [string trim $line]
        if {[regexp $pattern $line -> scale amplitude_p rise_p amplitude_n rise_n amplitude_r rise_r]} {
            set point [dict create]
            foreach name {scale amplitude_p rise_p amplitude_n rise_n amplitude_r rise_r} {
                dict set point $name [number [set $name] "$path line $number"]
            }
            lappend transfer $point
        } elseif {[regexp {^model: code\s+(\S+) gain (\S+) dB imbalance (\S+) dB$} $line -> code gain value]} {
            set code [code_number $code "$path line $number"]
            if {[dict exists $imbalance $code]} {
                error "$path line $number: code $code appears twice"
            }
            number $gain "$path line $number"
            dict set imbalance $code [number $value "$path line $number"]
        }
    }
    if {[llength $transfer] != $::transfer_scales} {
        error "$path holds [llength $transfer] detector transfer lines where $::transfer_scales were expected"
    }
    for {set code 0} {$code < $::codes} {incr code} {
        if {![dict exists $imbalance $code]} {
            error "$path has no model line for code $code"
        }
    }
    return [dict create transfer $transfer imbalance $imbalance]
}

proc read_slopes {path} {
    progress "reading $path"
    set values [dict get [parameters::read $path] values]
    set slopes [dict create]
    foreach name {p n r} {
        dict set slopes $name [dict get $values DET_SLOPE_[string toupper $name]]
    }
    return $slopes
}

proc same_frequencies {frequencies reference what} {
    foreach frequency $frequencies expected $reference {
        if {abs($frequency - $expected) > 1e-6*$expected} {
            error "the $what have different frequencies"
        }
    }
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Quote text for gnuplot
proc quoted {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n " " \t " "} $text]\""
}

# Set the terminal, the grid and the run's label as a footnote
proc preamble {name title xlabel ylabel} {
    global scratch label
    return "set terminal pngcairo size 640,420 font 'DejaVu Sans,10' noenhanced
set encoding utf8
cd [quoted $scratch]
set output [quoted $name.png]
set title [quoted $title]
set xlabel [quoted $xlabel]
set ylabel [quoted $ylabel]
set grid lc rgb '#c0c0c0' dt 3
set key outside right top vertical Left reverse samplen 2.5
set offsets 0, 0, graph 0.05, graph 0.05
set bmargin 4.5
set label 100 [quoted $label] at screen 0.02, 0.025 left font ',8' textcolor rgb '#505050'
"
}

# Run one gnuplot script, and fail on any message, because gnuplot only warns when a curve is lost
proc draw {name script} {
    global scratch
    set path [file join $scratch $name.gp]
    write_file $path $script
    progress "drawing $name.png"
    if {[catch {exec gnuplot $path 2>@1} output]} {
        error "gnuplot failed on $path: $output"
    }
    if {[string trim $output] ne ""} {
        error "gnuplot warned on $path: $output"
    }
    set png [file join $scratch $name.png]
    if {![file isfile $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
}

# Write frequency in GHz against one quantity at every corner
proc band_table {name quantity} {
    global corners bands scratch
    set reference [dict get $bands(tt) frequency]
    foreach corner $corners {
        same_frequencies [dict get $bands($corner) frequency] $reference "bands at $corner and tt"
    }
    set text "# GHz $corners\n"
    for {set index 0} {$index < [llength $reference]} {incr index} {
        set row [format %.6g [expr {[lindex $reference $index]/1e9}]]
        foreach corner $corners {
            append row " [lindex [dict get $bands($corner) $quantity] $index]"
        }
        append text "$row\n"
    }
    write_file [file join $scratch $name.dat] $text
}

proc corner_curves {name style} {
    global corners colours
    set curves {}
    set column 2
    foreach corner $corners {
        set colour [dict get $colours $corner]
        set curve "'$name.dat' using 1:$column with $style lc rgb '$colour' title '$corner'"
        lappend curves [string map [list %POINT% [dict get $::point_types $corner]] $curve]
        incr column
    }
    return $curves
}

proc band_plot {name quantity title ylabel limit_text {settings ""}} {
    band_table $name $quantity
    set script [preamble $name $title "Frequency (GHz)" $ylabel]
    append script "set xrange \[0.2:1.5\]\nset xtics 0.2, 0.2\n$settings"
    set curves [corner_curves $name "lines lw 2"]
    if {$limit_text ne ""} {
        lassign $limit_text value text
        lappend curves "$value with lines lw 1.5 dt 2 lc rgb '#808080' title [quoted $text]"
    }
    append script "plot [join $curves ", \\\n    "]\n"
    draw $name $script
}

# Check the arguments
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh scripts/datasheet_plots.tcl RUN_FOLDER OUT_FOLDER LABEL"
    exit 2
}
lassign $argv run_folder out_folder label
set run_folder [file normalize $run_folder]
set out_folder [file normalize $out_folder]
set scratch [file join $root build datasheet_plots]
set started [clock milliseconds]

set status [catch {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on the PATH; install the Debian package gnuplot-nox"
    }
    if {![file isdirectory $run_folder]} {
        error "run folder $run_folder is missing"
    }
    if {[string trim $label] eq ""} {
        error "the label is empty; name the run that made the curves"
    }

    # Read every input before anything is drawn
    foreach corner $corners {
        set band [read_band [file join $run_folder ac $corner band.dat] {gain s11 phase_error}]
        set noise [read_band [file join $run_folder noise $corner band.dat] {nf}]
        same_frequencies [dict get $noise frequency] [dict get $band frequency] "noise and ac bands at $corner"
        set bands($corner) [dict merge $noise $band]
        set trims($corner) [read_trim [file join $run_folder ac $corner run.log]]
    }
    set model [read_model_log [file join $run_folder model tt command.log]]
    set slopes [read_slopes [file join $run_folder model tt irinc_tt.svh]]
    set gain_min [limit gain min]
    set nf_max [limit nf max]
    set s11_max [limit s11 max]
    set imbalance_max [limit imbalance max]

    file delete -force $scratch
    file mkdir $scratch

    # Draw the band plots
    band_plot gain gain "Differential gain from the input pin" "Gain (dB)" \
        [list $gain_min "minimum [format %g $gain_min] dB"]
    band_plot noise_figure nf "Noise figure" "NF (dB)" \
        [list $nf_max "maximum [format %g $nf_max] dB"]
    band_plot s11 s11 "Input reflection S11" "S11 (dB)" \
        [list $s11_max "maximum [format %g $s11_max] dB"]
    # The 3 degree budget is the core's own row on its RC extraction.
    band_plot phase_error phase_error "Balun phase error magnitude" "Phase error (degrees)" \
        [list 3 "budget 3 degrees"] \
        "set yrange \[0:*\]\nset offsets 0, 0, graph 0.05, 0\n"

    # Draw imbalance against trim code
    set text "# code $corners model_tt\n"
    for {set code 0} {$code < $codes} {incr code} {
        set row $code
        foreach corner $corners {
            append row " [dict get $trims($corner) imbalance $code]"
        }
        append row " [dict get $model imbalance $code]"
        append text "$row\n"
    }
    write_file [file join $scratch imbalance_code.dat] $text
    set text "# corner held_code imbalance\n"
    foreach corner $corners {
        set held [dict get $trims($corner) held]
        append text "$corner $held [dict get $trims($corner) imbalance $held]\n"
    }
    write_file [file join $scratch imbalance_held.dat] $text
    set script [preamble imbalance_code "Imbalance at 1 GHz against trim code, 27 C and 1.2 V" \
        "Trim code" "Imbalance, OUTP over OUTN (dB)"]
    append script "set xrange \[-0.5:15.5\]\nset xtics 0, 1\n"
    set curves [list "'+' using 1:(-$imbalance_max):($imbalance_max) with filledcurves fc rgb '#e4e4e4' fs solid noborder title [quoted "±[format %g $imbalance_max] dB"]"]
    # Give each corner its own points, because the slow corners trim with the same process at 27 C
    # and 1.2 V and their curves lie exactly on each other
    lappend curves {*}[corner_curves imbalance_code "linespoints lw 1.5 pt %POINT% ps 0.8"]
    lappend curves "'imbalance_code.dat' using 1:[expr {[llength $corners] + 2}] with lines lw 2.5 dt (6,4) lc rgb '#ff7f0e' title 'model, tt'"
    set index 0
    foreach corner $corners {
        lappend curves "'imbalance_held.dat' every ::${index}::${index} using 2:3 with points pt 6 ps 2 lc rgb '[dict get $colours $corner]' notitle"
        incr index
    }
    lappend curves "NaN with points pt 6 ps 2 lc rgb '#000000' title 'held code'"
    append script "plot [join $curves ", \\\n    "]\n"
    draw imbalance_code $script

    # Draw the detector transfer at tt
    set text "# scale amplitude_p_mv rise_p_mv amplitude_n_mv rise_n_mv amplitude_r_mv rise_r_mv\n"
    set largest 0.0
    foreach point [dict get $model transfer] {
        set row [dict get $point scale]
        foreach name {p n r} {
            set amplitude [expr {1e3*[dict get $point amplitude_$name]}]
            append row " $amplitude [expr {1e3*[dict get $point rise_$name]}]"
            set largest [expr {max($largest, $amplitude)}]
        }
        append text "$row\n"
    }
    write_file [file join $scratch detector_transfer.dat] $text
    set script [preamble detector_transfer "Detector rise against input peak amplitude, tt, detector block as schematic" \
        "Input peak amplitude (mV)" "Detector rise (mV)"]
    append script "set xrange \[0:[format %.4g [expr {1.1*$largest}]]\]\nset yrange \[0:*\]\nset offsets 0, 0, graph 0.05, 0\nset samples 200\n"
    set curves {}
    set column 2
    foreach name {p n r} {
        set colour [dict get $detector_colours $name]
        set slope [dict get $slopes $name]
        append script "rise_${name}(x) = $slope*x**2/1000.0\n"
        lappend curves "'detector_transfer.dat' using $column:[expr {$column + 1}] with points pt 7 ps 1 lc rgb '$colour' title '[dict get $detector_names $name], transistors'"
        lappend curves "rise_${name}(x) with lines lw 1.5 lc rgb '$colour' title '[dict get $detector_names $name], model'"
        incr column 2
    }
    append script "plot [join $curves ", \\\n    "]\n"
    draw detector_transfer $script

    # Copy the finished set, so that a failure above leaves the old plots in place
    file mkdir $out_folder
    foreach name {gain noise_figure s11 phase_error imbalance_code detector_transfer} {
        set target [file join $out_folder $name.png]
        file copy -force [file join $scratch $name.png] $target
        progress "wrote $target"
    }
} message]

if {$status != 0} {
    puts stderr "datasheet_plots: $message"
    exit 1
}
progress [format "done in %.1f s, gnuplot scripts and data in %s" \
    [expr {([clock milliseconds] - $started)/1000.0}] $scratch]
