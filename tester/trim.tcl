#!/usr/bin/env tclsh
# Irinc production trim on ngspice

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tester procedure.tcl]
source [file join $root tester measure.tcl]
source [file join $root tester read_noise.tcl]
source [file join $root scripts ngspice.tcl]
namespace import ngspice::environment

set mode [lindex $argv 0]
if {$mode ni {trim detector characterise noise}} {
    puts stderr "usage: trim.tcl trim|detector|characterise|noise"
    exit 2
}
set work [environment SIGNOFF_DIR]
set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set corner [environment SIGNOFF_CORNER]
set corner_temp [environment SIGNOFF_TEMP]
set corner_vdd [environment SIGNOFF_VDD]
set pdk_root [environment PDK_ROOT]
cd $work

# Load the kit's compact models in every ngspice run here
ngspice::write_spiceinit $pdk_root

# The tester trims at room temperature and nominal supply
if {$mode eq "detector"} {
    set test_temp $corner_temp
    set test_vdd $corner_vdd
} else {
    set test_temp 27
    set test_vdd 1.2
}

# Circuit around the macro, with the trim pins strapped to the supply by code
proc circuit {code} {
    global header netlist root
    set lines [list \
        ".include $header" \
        ".include $netlist" \
        ".include [file join $root benches fixtures.spice]" \
        ".include [ngspice::operating_point $root $netlist]" \
        "VDD vdd 0 {vdd}" \
        "EEN en 0 vdd 0 1" \
        "XBOARD drive rfin rf_board" \
        "XDUT rfin outp outn testin test_en en trim3 trim2 trim1 trim0 detp detn detr vdd 0 irinc" \
        "XLOADP outp 0 mixer_load" \
        "XLOADN outn 0 mixer_load" \
        "XMETERS detp detn detr detector_meters"]
    foreach bit {3 2 1 0} {
        lappend lines "ETRIM$bit trim$bit 0 vdd 0 [expr {($code >> $bit) & 1}]"
    }
    return [join $lines \n]
}

# Read the three detectors in test mode; a fresh operating point for every read
# ngspice's devices are silent, so a settled read has the same mean whatever its length: the
# deck averages ten periods of the tone after the tester's tone wait, and the read noise of the
# tester's longer reads is the noise mode's estimate from .noise.
proc read_detectors {code tone} {
    global test_temp test_vdd
    set name [format "read_%02d_%s" $code $tone]
    set amplitude [expr {$tone eq "on" ? 0.632 : 0.0}]
    set body "Irinc detector reading\n[circuit $code]\n"
    append body "RSOURCE drive 0 50\n"
    append body "VTONE tone 0 dc 0 sin(0 $amplitude 1e9)\nRTONE tone testin 50\n"
    append body "ETEST_EN test_en 0 vdd 0 1\n"
    append body ".control\noption temp=$test_temp\nalter vdd dc = $test_vdd\n"
    if {$tone eq "on"} {
        set start [expr {$procedure::tone_wait_ns*1e-9}]
        set stop [expr {$start + 10e-9}]
        append body "tran 20p $stop 0 20p\n"
        foreach node {detp detn detr} {
            append body "meas tran level_$node avg v($node) from=$start to=$stop\n"
            append body "echo \"reading $node = \$&level_$node\"\n"
        }
    } else {
        append body "op\n"
        foreach node {detp detn detr} {
            append body "let level_$node = v($node)\necho \"reading $node = \$&level_$node\"\n"
        }
    }
    append body ".endc\n.end\n"
    puts "tester: read code $code tone $tone"
    return [procedure::parse_readings [ngspice::run $name $body] {detp detn detr}]
}

# Measure the outputs' 1 GHz amplitudes in normal mode at each condition. The
# stage names the run, so the untrimmed and trimmed runs of one code keep their own files.
proc measure_outputs {stage code conditions} {
    set body "Irinc output amplitudes\n[circuit $code]\n"
    append body "VSOURCE source 0 dc 0 ac 1\nRSOURCE source drive 50\n"
    append body "RTEST testin 0 50\nVTEST_EN test_en 0 0\n"
    append body ".control\n"
    foreach {temp vdd} $conditions {
        append body "option temp=$temp\nalter vdd dc = $vdd\nac lin 1 1e9 1e9\n"
        append body "let outp_amplitude = mag(v(outp))\nlet outn_amplitude = mag(v(outn))\n"
        append body "let differential = mag(v(outp) - v(outn))\nlet pin = mag(v(rfin))\n"
        append body "echo \"condition $temp $vdd outp \$&outp_amplitude outn \$&outn_amplitude"
        append body " differential \$&differential pin \$&pin\"\n"
    }
    append body ".endc\n.end\n"
    puts "tester: measure $stage outputs at code $code"
    set name [format "outputs_%s_%02d" $stage $code]
    return [measure::parse_conditions [ngspice::run $name $body] [expr {[llength $conditions]/2}]]
}

# Injection ratio, pin over tap, in test mode
proc injection_ratio {} {
    global test_temp test_vdd
    set body "Irinc injection ratio\n[circuit 8]\n"
    append body "RSOURCE drive 0 50\nVTONE tone 0 dc 0 ac 1\nRTONE tone testin 50\n"
    append body "ETEST_EN test_en 0 vdd 0 1\n"
    append body ".control\noption temp=$test_temp\nalter vdd dc = $test_vdd\nac lin 1 1e9 1e9\n"
    append body "let ratio = mag(v(rfin))/mag(v(xdut.tap))\necho \"reading ratio = \$&ratio\"\n.endc\n.end\n"
    return [dict get [procedure::parse_readings [ngspice::run injection $body] {ratio}] ratio]
}

# Noise spectrum of one detector output, or of the difference of two, in test mode with the tone off
proc detector_spectrum {code name output} {
    global test_temp test_vdd
    set body "Irinc detector noise\n[circuit $code]\n"
    append body "RSOURCE drive 0 50\nVTONE tone 0 dc 0 ac 1\nRTONE tone testin 50\n"
    append body "ETEST_EN test_en 0 vdd 0 1\n"
    append body ".control\noption temp=$test_temp\nalter vdd dc = $test_vdd\n"
    append body "noise $output vtone dec 20 10 10g\nsetplot noise1\nwrdata spectrum_$name.txt onoise_spectrum\n"
    append body ".endc\n.end\n"
    puts "tester: noise spectrum of $output at code $code"
    file delete -force spectrum_$name.txt
    ngspice::run noise_$name $body
    if {![file exists spectrum_$name.txt]} {
        error "ngspice wrote no spectrum of $output"
    }
    set handle [open spectrum_$name.txt]
    set text [read $handle]
    close $handle
    return [read_noise::parse_spectrum $text]
}

# Read as the tester does, keeping the time of each read from the procedure's waits
# Time starts when EN and TEST_EN rise with code 8 set.
proc scheduled_read {code tone} {
    global schedule schedule_ns schedule_code
    if {[llength $schedule] == 0} {
        set schedule_ns [expr {double($procedure::enable_wait_ns)}]
    }
    if {$code != $schedule_code} {
        set schedule_ns [expr {$schedule_ns + $procedure::code_wait_ns}]
    }
    set schedule_ns [expr {$schedule_ns + ($tone eq "on" ? $procedure::tone_wait_ns : $procedure::fall_wait_ns)}]
    set schedule_code $code
    set length [expr {$tone eq "on" ? $procedure::read_ns : $procedure::baseline_ns}]
    set reading [read_detectors $code $tone]
    lappend schedule [dict create code $code tone $tone start_ns $schedule_ns length_ns $length reading $reading]
    set schedule_ns [expr {$schedule_ns + $length}]
    return $reading
}

# Tester constants
if {$mode eq "characterise"} {
    set baseline [read_detectors 8 off]
    set rises [procedure::rises $baseline [read_detectors 8 on]]
    set ratio [injection_ratio]
    set handle [open typical.tcl w]
    puts $handle "# Tester constants at tt"
    puts $handle "# Generated by tester/trim.tcl characterise through signoff (make tester-constants); do not edit."
    puts $handle "set typical_rises {detp [dict get $rises detp] detn [dict get $rises detn] detr [dict get $rises detr]}"
    puts $handle "set typical_injection_ratio $ratio"
    close $handle
    puts "typical_rise_detp = [dict get $rises detp]"
    puts "typical_rise_detn = [dict get $rises detn]"
    puts "typical_rise_detr = [dict get $rises detr]"
    puts "injection_ratio = $ratio"
    exit 0
}

source [file join $root tester typical.tcl]

# Read noise of the procedure, estimated from .noise of the detectors at the code that it
# chooses: each rise's DETP less DETN against one code step, each baseline's change from step 1
# to step 5 against step 5's tolerance
if {$mode eq "noise"} {
    set schedule {}
    set schedule_code 8
    set schedule_ns 0.0
    set result [procedure::run scheduled_read $typical_rises $typical_injection_ratio]
    if {![dict exists $result code]} {
        error "the tester rejected the part before it chose a code: [dict get $result reason]"
    }
    set code [dict get $result code]
    puts "trim_code = $code"
    puts [format "test_time_us = %.3f" [expr {$schedule_ns*1e-3}]]

    # rises of every code read, against the first baseline
    set first [lindex $schedule 0]
    set last [lindex $schedule end]
    if {[dict get $first tone] ne "off" || [dict get $last tone] ne "off" || [llength $schedule] < 3} {
        error "the procedure's reads do not start and end with a baseline"
    }
    set rises [dict create]
    foreach read $schedule {
        if {[dict get $read tone] eq "on"} {
            dict set rises [dict get $read code] [procedure::rises [dict get $first reading] [dict get $read reading]]
        }
    }
    set step [read_noise::code_step $rises $code]
    puts [format "code_step_uv = %.3f" [expr {$step*1e6}]]

    set spectra [dict create]
    foreach {name output} {difference v(detp,detn) detp v(detp) detn v(detn) detr v(detr)} {
        dict set spectra $name [detector_spectrum $code $name $output]
    }

    # each rise: a read less the first baseline
    set first_centre [expr {[dict get $first start_ns] + 0.5*[dict get $first length_ns]}]
    set rise_noise [dict create]
    set index 0
    foreach read $schedule {
        incr index
        if {[dict get $read tone] ne "on"} {
            continue
        }
        set centre [expr {[dict get $read start_ns] + 0.5*[dict get $read length_ns]}]
        set rms [read_noise::difference_rms [dict get $spectra difference] \
            [expr {[dict get $first length_ns]*1e-9}] [expr {[dict get $read length_ns]*1e-9}] \
            [expr {($centre - $first_centre)*1e-9}]]
        puts [format "tester: read %d (code %d) at %.2f us, rise DETP less DETN %.2f uV rms" \
            $index [dict get $read code] [expr {$centre*1e-3}] [expr {$rms*1e6}]]
        dict set rise_noise $index $rms
    }
    lassign [read_noise::worst $rise_noise] worst_read worst_rise
    puts [format "rise_noise_uv = %.3f" [expr {$worst_rise*1e6}]]
    puts [format "rise_noise_steps = %.4f" [expr {$worst_rise/$step}]]

    # each baseline: step 5 less step 1
    set last_centre [expr {[dict get $last start_ns] + 0.5*[dict get $last length_ns]}]
    set ratios [dict create]
    foreach detector {detp detn detr} {
        set rms [read_noise::difference_rms [dict get $spectra $detector] \
            [expr {[dict get $first length_ns]*1e-9}] [expr {[dict get $last length_ns]*1e-9}] \
            [expr {($last_centre - $first_centre)*1e-9}]]
        set tolerance [expr {$procedure::baseline_tolerance*[dict get $typical_rises $detector]}]
        puts [format "baseline_noise_%s_uv = %.3f" $detector [expr {$rms*1e6}]]
        puts [format "tester: %s baseline change %.2f uV rms against %.2f uV" $detector [expr {$rms*1e6}] [expr {$tolerance*1e6}]]
        dict set ratios $detector [expr {$rms/$tolerance}]
    }
    lassign [read_noise::worst $ratios] worst_detector worst_ratio
    puts [format "baseline_noise_ratio = %.4f" $worst_ratio]
    puts [format "baseline_reject_pct = %.6f" [expr {100.0*[read_noise::reject_share [dict values $ratios]]}]]
    puts "ngspice_runs = $ngspice::runs"
    exit 0
}

# Steps 1 to 5
set result [procedure::run read_detectors $typical_rises $typical_injection_ratio]
set rejected [expr {[dict get $result verdict] ne "pass"}]
if {$rejected} {
    puts "tester: part rejected, [dict get $result reason]"
}
set code [expr {[dict exists $result code] ? [dict get $result code] : 8}]
puts "trim_code = $code"
puts "tester_reject = $rejected"
puts "reads = [dict get $result reads]"
if {[dict exists $result residual_db]} {
    puts [format "detector_residual_db = %.4f" [expr {abs([dict get $result residual_db])}]]
}

if {$mode eq "trim"} {
    # hold the code and judge it where the part will run
    if {$corner eq "tt"} {
        set judged {27 1.2 -20 1.08 -20 1.32 85 1.08 85 1.32}
    } else {
        set judged [list $corner_temp $corner_vdd]
    }
    set untrimmed [measure_outputs untrimmed 8 {27 1.2}]
    set trimmed [measure_outputs trimmed $code $judged]
    puts [format "imbalance_untrimmed_db = %.4f" [measure::worst_imbalance_db $untrimmed]]
    foreach condition $trimmed {
        puts [format "tester: %s C %s V imbalance %.3f dB" [dict get $condition temp] [dict get $condition vdd] \
            [measure::imbalance_db $condition]]
    }
    puts [format "imbalance_db = %.4f" [measure::worst_imbalance_db $trimmed]]
} else {
    set measured [lindex [measure_outputs trimmed $code [list $test_temp $test_vdd]] 0]
    set measured_gain [measure::gain_db $measured]
    if {![dict exists $result gain_db]} {
        error "the tester rejected the part before its gain estimate: [dict get $result reason]"
    }
    puts [format "estimated_gain_db = %.4f" [dict get $result gain_db]]
    puts [format "measured_gain_db = %.4f" $measured_gain]
    puts [format "gain_error_db = %.4f" [expr {abs([dict get $result gain_db] - $measured_gain)}]]
}
puts "ngspice_runs = $ngspice::runs"
