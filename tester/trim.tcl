#!/usr/bin/env tclsh
# Irinc production trim on ngspice

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tester procedure.tcl]
source [file join $root tester measure.tcl]
source [file join $root scripts ngspice.tcl]
namespace import ngspice::environment

set mode [lindex $argv 0]
if {$mode ni {trim detector characterise}} {
    puts stderr "usage: trim.tcl trim|detector|characterise"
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
        # detectors settle within 50 ns of the tone; average the next 10 ns
        append body "tran 20p 60n 0 20p\n"
        foreach node {detp detn detr} {
            append body "meas tran level_$node avg v($node) from=50n to=60n\n"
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
