#!/usr/bin/env tclsh
# Irinc model bench: block characterisation, model run, transistor comparison

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts ngspice.tcl]
source [file join $root model fit.tcl]
source [file join $root model harness.tcl]
source [file join $root model parameters.tcl]
source [file join $root model wiring.tcl]
namespace import ngspice::environment

set work [environment SIGNOFF_DIR]
set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set corner [environment SIGNOFF_CORNER]
set corner_vdd [environment SIGNOFF_VDD]
set corner_temp [environment SIGNOFF_TEMP]
set pdk_root [environment PDK_ROOT]
cd $work
ngspice::write_spiceinit $pdk_root

# The blocks run alone here, each on its own extraction, so each gets the wiring that the
# assembled macro adds between the blocks on the nets that it shares, read from the macro's
# extraction. The schematic macro has none.
set handle [open $netlist]
set netlist_text [read $handle]
close $handle
set route_tap [wiring::route $netlist_text tap {test_atten detectors}]
set route_outp [wiring::route $netlist_text outp {nc_core detectors}]
set route_outn [wiring::route $netlist_text outn {nc_core detectors}]
puts "model: wiring between the blocks, tap [format %.1f [expr {$route_tap*1e15}]] fF,\
    outp [format %.1f [expr {$route_outp*1e15}]] fF, outn [format %.1f [expr {$route_outn*1e15}]] fF"

set tone_hz 1e9
set codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
set compared_codes {0 8 15}
set band_hz {0.2e9 1e9 1.5e9}
set compression_codes {0 8 15}

# Lines that set the trim sources to a code
proc trim_lines {code} {
    set lines ""
    foreach bit {3 2 1 0} {
        append lines "alter etrim$bit gain = [expr {($code >> $bit) & 1}]\n"
    }
    return $lines
}

proc trim_sources {} {
    set lines ""
    foreach bit {3 2 1 0} {
        append lines "ETRIM$bit trim$bit 0 vdd 0 0\n"
    }
    return $lines
}

# Core with its bias, loaded as in the macro by the mixer switches and the detectors'
# inputs, which are off in normal mode. Driven from the antenna source through the board.
proc core_circuit {} {
    global header netlist root route_outp route_outn
    return ".include $header
.include $netlist
.include [file join $root benches fixtures.spice]
VDD vdd 0 {vdd}
EEN en 0 vdd 0 1
XBIAS vbp en vdd 0 bias
XCORE rfin outp outn trim3 trim2 trim1 trim0 en vbp vdd 0 nc_core
[trim_sources]
* loads
XLOADP outp 0 mixer_load
XLOADN outn 0 mixer_load
XDETLOAD outp outn tap_idle detp_off detn_off detr_off 0 vbp vdd 0 detectors
RTAP_IDLE tap_idle 0 1k
CROUTE_P outp 0 $route_outp
CROUTE_N outn 0 $route_outn
* antenna source, 50 ohm, and the pin current
VSRC src 0 dc 0 ac 1 sin(0 0 1e9)
RSRC src drive 50 noisy=0
XBOARD drive pad rf_board
VPIN pad rfin 0
* the bias loops near their intended state
.nodeset v(xbias.vpc)={vdd-0.53} v(xbias.vgn)=0.5 v(xbias.vcas)=0.65 v(vbp)={vdd-0.62}
.nodeset v(xcore.vbpcs)={vdd-0.62} v(xcore.idac)=0.52
.nodeset v(outp)={vdd-0.28} v(outn)={vdd-0.35}
"
}

# Path gains from the pin at every code, the DC levels and the input admittance
proc characterise_paths {} {
    global codes tone_hz
    set body "Irinc core paths against code\n[core_circuit]\n.control\n"
    foreach code $codes {
        append body [trim_lines $code]
        append body "op\nlet outp_dc = v(outp)\nlet outn_dc = v(outn)\n"
        append body "set outp_dc = \"\$&outp_dc\"\nset outn_dc = \"\$&outn_dc\"\n"
        append body "ac lin 1 $tone_hz $tone_hz\n"
        append body "let yin = i(vpin)/v(rfin)\n"
        set line "path code $code"
        foreach {name value} {outp v(outp) outn v(outn) rfin v(rfin) yin yin} {
            append body "let ${name}_re = real($value)\nlet ${name}_im = imag($value)\n"
            append line " ${name}_re \$&${name}_re ${name}_im \$&${name}_im"
        }
        append body "echo \"$line outp_dc \$outp_dc outn_dc \$outn_dc\"\n"
        append body "destroy all\n"
    }
    append body ".endc\n.end\n"
    puts "model: core paths at 16 codes"
    set records [fit::records [ngspice::run core_paths $body] path \
        {code outp_re outp_im outn_re outn_im rfin_re rfin_im yin_re yin_im outp_dc outn_dc}]
    if {[llength $records] != [llength $codes]} {
        error "the core path run printed [llength $records] of [llength $codes] codes"
    }
    return $records
}

# Noise at the pin at one code, from the differential output noise over the pin gain
proc characterise_noise {code} {
    global tone_hz
    set body "Irinc core noise\n[core_circuit]\n.control\n[trim_lines $code]"
    append body "ac lin 1 $tone_hz $tone_hz\n"
    append body "let pin_gain = mag(v(outp) - v(outn))/mag(v(rfin))\nlet pin_over_source = mag(v(rfin))\n"
    append body "set pin_gain = \"\$&pin_gain\"\nset pin_over_source = \"\$&pin_over_source\"\n"
    append body "noise v(outp,outn) vsrc lin 1 $tone_hz $tone_hz 1\nsetplot noise1\n"
    append body "let density = onoise_spectrum^2\n"
    append body "echo \"noise code $code output_density \$&density pin_gain \$pin_gain"
    append body " pin_over_source \$pin_over_source\"\n"
    append body ".endc\n.end\n"
    puts "model: core noise at code $code"
    set record [lindex [fit::records [ngspice::run core_noise $body] noise \
        {output_density pin_gain pin_over_source}] 0]
    return [dict create \
        pin_density [expr {[dict get $record output_density]/[dict get $record pin_gain]**2}] \
        pin_over_source [dict get $record pin_over_source]]
}

# Fundamentals at the pin and both outputs from short transients at two source levels
proc characterise_compression {levels_dbm} {
    global compression_codes tone_hz
    set body "Irinc core compression\n[core_circuit]\n.control\n"
    foreach code $compression_codes {
        append body [trim_lines $code]
        foreach level $levels_dbm {
            set amplitude [expr {sqrt(8*50*1e-3*10**($level/10.0))}]
            append body "alter @vsrc\[sin\] = \[ 0 $amplitude $tone_hz \]\n"
            append body "tran 10p 8n 0 10p\nlinearize v(rfin) v(outp) v(outn)\n"
            append body "let omega = 2*pi*$tone_hz\nlet window = time ge 4e-9\n"
            set line "compression code $code level $level"
            foreach node {rfin outp outn} {
                append body "let ${node}_re = 2*mean(v($node)*sin(omega*time)*window)/mean(window)\n"
                append body "let ${node}_im = 2*mean(v($node)*cos(omega*time)*window)/mean(window)\n"
                append line " ${node}_re \$&${node}_re ${node}_im \$&${node}_im"
            }
            append body "echo \"$line\"\ndestroy all\n"
        }
    }
    append body ".endc\n.end\n"
    puts "model: core compression at codes $compression_codes"
    return [fit::records [ngspice::run core_compression $body] compression \
        {code level rfin_re rfin_im outp_re outp_im outn_re outn_im}]
}

# OUTN after a step from code 0 to 15, for the CS gate's settling
proc characterise_settling {} {
    global header netlist root
    set circuit [string map [list [trim_sources] ""] [core_circuit]]
    set body "Irinc CS gate settling\n$circuit\n"
    foreach bit {3 2 1 0} {
        append body "VTRIM$bit trim$bit 0 pwl(0 0 20n 0 20.1n {vdd})\n"
    }
    append body ".control\ntran 1n 1.5u 0 2n\nwrdata settling.dat v(outn)\n.endc\n.end\n"
    puts "model: CS gate settling after a code step"
    ngspice::run core_settling $body
    lassign [fit::read_columns settling.dat 1] times columns
    set outn [lindex $columns 0]
    set before [fit::mean_between $times $outn 10e-9 20e-9]
    set after [fit::mean_between $times $outn 1.45e-6 1.5e-6]
    if {abs($after - $before) < 1e-3} {
        error [format "OUTN moved only %.3g V for a step from code 0 to 15" [expr {$after - $before}]]
    }
    set crossing [fit::crossing_time $times $outn 20.1e-9 [expr {$before + 0.632*($after - $before)}]]
    if {$crossing eq ""} {
        error "OUTN did not reach 63% of its step in 1.5 us"
    }
    return [expr {$crossing - 20.1e-9}]
}

# Injection and tap ratios in test mode, with the core's input admittance on RFIN and the
# detectors on the tap
proc characterise_attenuator {yin} {
    global header netlist root tone_hz route_tap
    lassign $yin conductance susceptance
    set capacitance [expr {$susceptance/(2*3.14159265358979*$tone_hz)}]
    set body "Irinc test attenuator
.include $header
.include $netlist
.include [file join $root benches fixtures.spice]
VDD vdd 0 {vdd}
EEN en 0 vdd 0 1
XATTEN testin rfin tap test_en en test_on vdd 0 test_atten
ETEST_EN test_en 0 vdd 0 1
* tester port
VTONE tone 0 dc 0 ac 1
RTONE tone testin 50
* RFIN terminated on the board, and the core's input at 1 GHz
RSOURCE drive 0 50
XBOARD drive rfin rf_board
RCORE rfin 0 [expr {1.0/$conductance}]
CCORE rfin 0 $capacitance
* detectors on the tap, their output inputs idle at the outputs' DC level
XBIAS vbp en vdd 0 bias
XDET outp_idle outp_idle tap detp detn detr test_en vbp vdd 0 detectors
VIDLE outp_idle 0 {vdd-0.3}
CROUTE_TAP tap 0 $route_tap
XMETERS detp detn detr detector_meters
.nodeset v(xbias.vpc)={vdd-0.53} v(xbias.vgn)=0.5 v(xbias.vcas)=0.65 v(vbp)={vdd-0.62}
.control
ac lin 1 $tone_hz $tone_hz
let inject = mag(v(rfin)/v(testin))
let tap = mag(v(tap)/v(testin))
let testin = mag(v(testin))
echo \"attenuator inject \$&inject tap \$&tap testin \$&testin\"
.endc
.end
"
    puts "model: test attenuator"
    return [lindex [fit::records [ngspice::run attenuator $body] attenuator {inject tap testin}] 0]
}

# Rises against drive for the datasheet's transfer curve, the drives scaled together
proc transfer_lines {amplitudes} {
    global tone_hz corner_vdd
    lassign $amplitudes amplitude_p amplitude_n amplitude_r
    set level_p [expr {$corner_vdd - 0.28}]
    set level_n [expr {$corner_vdd - 0.35}]
    set lines ""
    foreach scale {0.25 0.5 0.75 1.25 1.5 2.0} {
        append lines "alter @vp\[sin\] = \[ $level_p [expr {$scale*$amplitude_p}] $tone_hz 20n \]\n"
        append lines "alter @vn\[sin\] = \[ $level_n [expr {$scale*$amplitude_n}] $tone_hz 20n \]\n"
        append lines "alter @vr\[sin\] = \[ 0 [expr {$scale*$amplitude_r}] $tone_hz 20n \]\n"
        append lines "tran 20p 80n 0 20p\nlinearize v(outp) v(outn) v(tap) v(detp) v(detn) v(detr)\n"
        append lines "let omega = 2*pi*$tone_hz\nlet window = time ge 70e-9\nlet before = (time ge 10e-9) * (time le 20e-9)\n"
        set line "transfer scale $scale"
        foreach name {p n r} node {outp outn tap} {
            append lines "let amplitude = 2*sqrt(mean(v($node)*sin(omega*time)*window)^2 + mean(v($node)*cos(omega*time)*window)^2)/mean(window)\n"
            append lines "let rise = mean(v(det$name)*window)/mean(window) - mean(v(det$name)*before)/mean(before)\n"
            append lines "set amplitude_$name = \"\$&amplitude\"\nset rise_$name = \"\$&rise\"\n"
            append line " amplitude_$name \$amplitude_$name rise_$name \$rise_$name"
        }
        append lines "echo \"$line\"\ndestroy all\n"
    }
    return $lines
}

# Detectors in test mode driven at given amplitudes through the impedances of the core
# outputs and the tap; baselines, rises and the rise in time
proc characterise_detectors {amplitudes} {
    global header netlist root tone_hz route_tap route_outp route_outn
    lassign $amplitudes amplitude_p amplitude_n amplitude_r
    set body "Irinc detectors
.include $header
.include $netlist
.include [file join $root benches fixtures.spice]
VDD vdd 0 {vdd}
EEN en 0 vdd 0 1
XBIAS vbp en vdd 0 bias
XDET outp outn tap detp detn detr test_en vbp vdd 0 detectors
ETEST_EN test_en 0 vdd 0 1
XMETERS detp detn detr detector_meters
* tones from 20 ns, through about R_L, R_L/3 and the tap's 0.9 kohm
VP sp 0 dc {vdd-0.28} sin({vdd-0.28} $amplitude_p $tone_hz 20n)
RP sp outp 280
VN sn 0 dc {vdd-0.35} sin({vdd-0.35} $amplitude_n $tone_hz 20n)
RN sn outn 93
VR sr 0 dc 0 sin(0 $amplitude_r $tone_hz 20n)
RR sr tap 900
CROUTE_P outp 0 $route_outp
CROUTE_N outn 0 $route_outn
CROUTE_TAP tap 0 $route_tap
.nodeset v(xbias.vpc)={vdd-0.53} v(xbias.vgn)=0.5 v(xbias.vcas)=0.65 v(vbp)={vdd-0.62}
.control
tran 20p 170n 0 20p
linearize v(outp) v(outn) v(tap) v(detp) v(detn) v(detr)
let omega = 2*pi*$tone_hz
let window = time ge 150e-9
let amplitude_p = 2*sqrt(mean(v(outp)*sin(omega*time)*window)^2 + mean(v(outp)*cos(omega*time)*window)^2)/mean(window)
let amplitude_n = 2*sqrt(mean(v(outn)*sin(omega*time)*window)^2 + mean(v(outn)*cos(omega*time)*window)^2)/mean(window)
let amplitude_r = 2*sqrt(mean(v(tap)*sin(omega*time)*window)^2 + mean(v(tap)*cos(omega*time)*window)^2)/mean(window)
echo \"drive amplitude_p \$&amplitude_p amplitude_n \$&amplitude_n amplitude_r \$&amplitude_r\"
wrdata detectors.dat v(detp) v(detn) v(detr)
[transfer_lines $amplitudes]
.endc
.end
"
    puts "model: detectors"
    set log [ngspice::run detectors $body]
    set drive [lindex [fit::records $log drive {amplitude_p amplitude_n amplitude_r}] 0]
    foreach record [fit::records $log transfer {scale amplitude_p rise_p amplitude_n rise_n amplitude_r rise_r}] {
        puts [format "model: detector transfer %s" [join [dict map {name value} $record {format %.5g $value}]]]
    }
    lassign [fit::read_columns detectors.dat 3] times columns
    set result [dict create]
    foreach name {p n r} column $columns {
        set base [fit::mean_between $times $column 10e-9 20e-9]
        set final [fit::mean_between $times $column 160e-9 170e-9]
        set rise [expr {$final - $base}]
        if {$rise <= 0} {
            error "detector $name did not rise ($rise V)"
        }
        # 1 ns means, so that the 2 GHz ripple does not count as unsettled
        set smooth_times {}
        set smooth {}
        for {set t 20e-9} {$t < 169e-9} {set t [expr {$t + 1e-9}]} {
            lappend smooth_times $t
            lappend smooth [fit::mean_between $times $column $t [expr {$t + 1e-9}]]
        }
        set crossing [fit::crossing_time $smooth_times $smooth 20e-9 [expr {$base + 0.632*$rise}]]
        set settled [fit::settling_time $smooth_times $smooth 20e-9 $final [expr {0.01*$rise}]]
        if {$crossing eq ""} {
            error "detector $name did not reach 63% of its rise"
        }
        # a detector still moving at the end is given the whole run as a bound
        if {$settled eq ""} {
            set settled 150e-9
        }
        set amplitude [dict get $drive amplitude_$name]
        dict set result $name [dict create base $base rise $rise amplitude $amplitude \
            slope [expr {$rise/$amplitude**2}] tau [expr {$crossing - 20e-9}] settled $settled]
    }
    return $result
}

# Differential amplitude of a 1 GHz tone in windows of a few periods, each window fitted
# with a level, a slope and the tone so that the moving output levels leak nothing
proc window_amplitudes {times values hz window} {
    set result {}
    set start [lindex $times 0]
    set count [llength $times]
    set index 0
    while {$index < $count} {
        set stop [expr {$start + $window}]
        set rows {}
        while {$index < $count && [lindex $times $index] < $stop} {
            lappend rows [list [lindex $times $index] [lindex $values $index]]
            incr index
        }
        if {[llength $rows] >= 8 && [lindex $rows end 0] > $start + 0.9*$window} {
            lappend result [list $stop [fit::tone_amplitude $rows $hz $start]]
        }
        set start $stop
    }
    return $result
}

# Core and bias with EN stepping high under a steady supply and a small tone at the pin;
# the wake-up time is when the differential amplitude last leaves 0.5 dB of its settled value
proc characterise_wake {} {
    global tone_hz
    set circuit [core_circuit]
    set circuit [string map [list "EEN en 0 vdd 0 1" "VEN en 0 pwl(0 0 100n 0 100.1n {vdd})" \
        "VSRC src 0 dc 0 ac 1 sin(0 0 1e9)" "VSRC src 0 dc 0 sin(0 2m 1e9)"] $circuit]
    # Start from the off state that EN low holds, not from the running nodesets.
    regsub -all -line {^\.nodeset .*$} $circuit "" circuit
    set body "Irinc wake-up after EN rises\n$circuit\n.control\ntran 50p 2.6u 0 50p\n"
    append body "linearize v(outp) v(outn)\nlet differential = v(outp) - v(outn)\n"
    append body "wrdata wake.dat differential\n.endc\n.end\n"
    puts "model: wake-up after EN rises"
    ngspice::run wake $body
    lassign [fit::read_columns wake.dat 1] times columns
    set amplitudes [window_amplitudes $times [lindex $columns 0] $tone_hz 4e-9]
    set handle [open wake_amplitude.dat w]
    foreach point $amplitudes {
        puts $handle [join $point " "]
    }
    close $handle
    return [fit::wake_time $amplitudes 100.1e-9 2.3e-6 0.5]
}

# Detector readings of the whole macro in test mode at code 8, tone off and on, as the tester
# reads them after its 50 ns tone wait; the devices are silent, so a 10 ns mean stands for the
# tester's longer read
proc macro_test_rises {} {
    global header netlist root
    set body "Irinc detector rises in test mode
.include $header
.include $netlist
.include [file join $root benches fixtures.spice]
.include [ngspice::operating_point $root $netlist]
VDD vdd 0 {vdd}
EEN en 0 vdd 0 1
ETEST_EN test_en 0 vdd 0 1
RSOURCE drive 0 50
XBOARD drive rfin rf_board
VTONE tone 0 dc 0 sin(0 0 1e9)
RTONE tone testin 50
[trim_sources]
XDUT rfin outp outn testin test_en en trim3 trim2 trim1 trim0 detp detn detr vdd 0 irinc
XLOADP outp 0 mixer_load
XLOADN outn 0 mixer_load
XMETERS detp detn detr detector_meters
.control
[trim_lines 8]op
let base_p = v(detp)
let base_n = v(detn)
let base_r = v(detr)
echo \"baseline detp \$&base_p detn \$&base_n detr \$&base_r\"
alter @vtone\[sin\] = \[ 0 0.632 1e9 \]
tran 20p 60n 0 20p
meas tran level_p avg v(detp) from=50n to=60n
meas tran level_n avg v(detn) from=50n to=60n
meas tran level_r avg v(detr) from=50n to=60n
echo \"reading detp \$&level_p detn \$&level_n detr \$&level_r\"
.endc
.end
"
    puts "model: whole macro in test mode at code 8"
    set log [ngspice::run macro_test $body]
    set baseline [lindex [fit::records $log baseline {detp detn detr}] 0]
    set reading [lindex [fit::records $log reading {detp detn detr}] 0]
    set rises [dict create]
    foreach name {detp detn detr} {
        dict set rises $name [expr {[dict get $reading $name] - [dict get $baseline $name]}]
    }
    return $rises
}

# Differential gain of the whole macro from the pin at the compared codes
proc macro_gains {} {
    global header netlist root tone_hz codes
    set body "Irinc macro gain over the band
.include $header
.include $netlist
.include [file join $root benches fixtures.spice]
.include [ngspice::operating_point $root $netlist]
VDD vdd 0 {vdd}
EEN en 0 vdd 0 1
VSRC src 0 dc 0 ac 1
RSRC src drive 50
XBOARD drive rfin rf_board
RTEST testin 0 50
VTEST_EN test_en 0 0
[trim_sources]
XDUT rfin outp outn testin test_en en trim3 trim2 trim1 trim0 detp detn detr vdd 0 irinc
XLOADP outp 0 mixer_load
XLOADN outn 0 mixer_load
XMETERS detp detn detr detector_meters
.control
"
    foreach code $codes {
        append body [trim_lines $code]
        append body "ac lin 27 0.2e9 1.5e9\n"
        append body "let gain = db(mag(v(outp) - v(outn))/mag(v(rfin)))\n"
        append body "let gain_1g = gain\[16\]\nlet gain_low = gain\[0\]\nlet gain_high = gain\[26\]\n"
        append body "let imbalance = db(mag(v(outp)\[16\])/mag(v(outn)\[16\]))\n"
        append body "echo \"macro code $code gain_db \$&gain_1g imbalance_db \$&imbalance"
        append body " gain_0g2_db \$&gain_low gain_1g5_db \$&gain_high\"\n"
    }
    append body ".endc\n.end\n"
    puts "model: whole macro at every code"
    return [fit::records [ngspice::run macro $body] macro {code gain_db imbalance_db gain_0g2_db gain_1g5_db}]
}

# Block characterisation
set paths [characterise_paths]
set attenuator [characterise_attenuator [list \
    [dict get [lindex $paths 8] yin_re] [dict get [lindex $paths 8] yin_im]]]

# the detectors are driven at the levels that the tester's tone gives in the blocks
set test_amplitude [expr {0.632*[dict get $attenuator testin]}]
set pin_amplitude [expr {$test_amplitude*[dict get $attenuator inject]}]
set code8 [lindex $paths 8]
set rfin8 [list [dict get $code8 rfin_re] [dict get $code8 rfin_im]]
set cg8 [fit::ratio [list [dict get $code8 outp_re] [dict get $code8 outp_im]] $rfin8]
set cs8 [fit::ratio [list [dict get $code8 outn_re] [dict get $code8 outn_im]] $rfin8]
set detectors [characterise_detectors [list \
    [expr {$pin_amplitude*[fit::magnitude $cg8]}] \
    [expr {$pin_amplitude*[fit::magnitude $cs8]}] \
    [expr {$test_amplitude*[dict get $attenuator tap]}]]]

# path fits: one pole for each path, exact at 1 GHz
set cg_fit [fit::one_pole $cg8 $tone_hz]
set cs_fits {}
set block_imbalances {}
foreach record $paths {
    set rfin [list [dict get $record rfin_re] [dict get $record rfin_im]]
    set cs [fit::ratio [list [dict get $record outn_re] [dict get $record outn_im]] $rfin]
    set negated [list [expr {-[lindex $cs 0]}] [expr {-[lindex $cs 1]}]]
    lappend cs_fits [fit::one_pole $negated $tone_hz]
    set cg [fit::ratio [list [dict get $record outp_re] [dict get $record outp_im]] $rfin]
    lappend block_imbalances [expr {20*log10([fit::magnitude $cg]/[fit::magnitude $cs])}]
}
set balance_code [lindex $codes [fit::least_index $block_imbalances]]

set noise [characterise_noise $balance_code]
set gate_tau [characterise_settling]
set wake_time [characterise_wake]

# compression: each path's gain from the source between a small and a large tone
# The pin swings more at the large tone as the CG's gm rises, so the ratio is taken from the
# source and the limit applies to the pin amplitude that the small tone's match would give.
# The limit is fitted at the level where the differential gain at code 8 compresses nearest 1 dB,
# because a tanh limit fitted far below that point put the model's P1dB 1.6 dB low at ss_hot.
# A level at which a path still expands at some code is passed over, because a tanh limit cannot
# expand and fitted there it would hardly compress at all (ff_cold).
set levels {-35 -11 -8 -5}
set compression [characterise_compression $levels]
proc compression_record {records code level} {
    foreach record $records {
        if {[dict get $record code] == $code && [dict get $record level] == $level} {
            return $record
        }
    }
    error "the compression run lacks level $level at code $code"
}
proc source_gain_db {record output} {
    set level [dict get $record level]
    set source [expr {sqrt(8*50*1e-3*10**($level/10.0))}]
    set outp [list [dict get $record outp_re] [dict get $record outp_im]]
    set outn [list [dict get $record outn_re] [dict get $record outn_im]]
    set phasors [dict create outp $outp outn $outn diff [fit::difference $outp $outn]]
    return [expr {20*log10([fit::magnitude [dict get $phasors $output]]/$source)}]
}
set reference [source_gain_db [compression_record $compression 8 [lindex $levels 0]] diff]
set candidates {}
foreach level [lrange $levels 1 end] {
    set drop [expr {$reference - [source_gain_db [compression_record $compression 8 $level] diff]}]
    set expanding 0
    foreach code $compression_codes {
        foreach output {outp outn} {
            set small [source_gain_db [compression_record $compression $code [lindex $levels 0]] $output]
            if {[source_gain_db [compression_record $compression $code $level] $output] >= $small - 0.01} {
                set expanding 1
            }
        }
    }
    puts [format "model: differential compression %.3f dB at %d dBm, code 8%s" $drop $level \
        [expr {$expanding ? ", a path expands" : ""}]]
    if {!$expanding} {
        lappend candidates [list [expr {abs($drop - 1.0)}] $level]
    }
}
if {[llength $candidates] == 0} {
    error "no level of the compression run compresses both paths at every code"
}
set fit_level [lindex [lsort -real -index 0 $candidates] 0 1]
puts "model: limits fitted at $fit_level dBm"
set cg_limits {}
set cs_limits {}
foreach code $compression_codes {
    set small [compression_record $compression $code [lindex $levels 0]]
    set large [compression_record $compression $code $fit_level]
    foreach size {small large} level [list [lindex $levels 0] $fit_level] {
        set source($size) [expr {sqrt(8*50*1e-3*10**($level/10.0))}]
    }
    # the limit acts on the path's low-frequency gain times the pin amplitude that the model is given
    set pin_amplitude [expr {$source(large)*[dict get $noise pin_over_source]}]
    foreach path {outp outn} {
        foreach size {small large} {
            set record [set $size]
            set source_gain($size) [expr {[fit::magnitude [list [dict get $record ${path}_re] [dict get $record ${path}_im]]]
                /$source($size)}]
        }
        if {$path eq "outp"} {
            set low_gain [dict get $cg_fit gain]
        } else {
            set low_gain [dict get [lindex $cs_fits $code] gain]
        }
        set limit [fit::tanh_limit $low_gain $pin_amplitude [expr {$source_gain(large)/$source_gain(small)}]]
        if {$path eq "outp"} {
            lappend cg_limits $limit
        } else {
            lappend cs_limits $code $limit
        }
    }
}
# the CG path does not depend on the code, so its limit is the mean
set cg_limit [expr {[::tcl::mathop::+ {*}$cg_limits]/[llength $cg_limits]}]

# Parameter file
# The limits are characterised at a few codes and taken as linear between them.
set vsat_table [dict create]
foreach {code limit} $cs_limits {
    dict set vsat_table $code $limit
}
set values [dict create SUPPLY $corner_vdd CG_GAIN [dict get $cg_fit gain] CG_POLE_HZ [dict get $cg_fit pole_hz] \
    CG_VSAT $cg_limit OUTP_DC [dict get $code8 outp_dc] GATE_TAU $gate_tau \
    PIN_NOISE [dict get $noise pin_density] PIN_OVER_SOURCE [dict get $noise pin_over_source] \
    INJECT_GAIN [dict get $attenuator inject] TAP_GAIN [dict get $attenuator tap] \
    TESTIN_RATIO [dict get $attenuator testin] DET_DRIFT 0 WAKE_TIME $wake_time]
foreach record $paths fit $cs_fits {
    set code [expr {int([dict get $record code])}]
    dict set values [format CS_GAIN_%02d $code] [dict get $fit gain]
    dict set values [format CS_POLE_HZ_%02d $code] [dict get $fit pole_hz]
    dict set values [format OUTN_DC_%02d $code] [dict get $record outn_dc]
    set below [lindex [lsort -integer [lmap known [dict keys $vsat_table] {expr {$known <= $code ? $known : [continue]}}]] end]
    set above [lindex [lsort -integer [lmap known [dict keys $vsat_table] {expr {$known >= $code ? $known : [continue]}}]] 0]
    if {$below eq "" || $above eq ""} {
        error "no compression limit on both sides of code $code"
    }
    set limit [dict get $vsat_table $below]
    if {$above != $below} {
        set limit [expr {$limit + ([dict get $vsat_table $above] - $limit)*($code - $below)/double($above - $below)}]
    }
    dict set values [format CS_VSAT_%02d $code] $limit
}
set taus {}
foreach name {p n r} {
    dict set values DET_BASE_[string toupper $name] [dict get $detectors $name base]
    dict set values DET_SLOPE_[string toupper $name] [dict get $detectors $name slope]
    lappend taus [dict get $detectors $name tau]
}
dict set values DET_TAU [expr {[::tcl::mathop::+ {*}$taus]/3.0}]

# name the run and the view in the file's first lines
if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
    set commit "outside git"
} elseif {![catch {exec git -C $root status --porcelain --untracked-files=no} changes] && $changes ne ""} {
    append commit " with local changes"
}
if {[regexp -nocase -line {^\s*\.subckt\s+cg_stage\s} $netlist_text]} {
    set view "every block as schematic"
} else {
    set view "blocks each extracted from their own layout, macro extracted from the assembled layout"
}
set parameter_file [file normalize irinc_$corner.svh]
parameters::write $parameter_file [list \
    "Irinc model parameters at $corner ($corner_vdd V, $corner_temp C)" \
    "Generated by model/bench.tcl, the model bench of signoff/irinc.toml; make model-parameters regenerates it. Do not edit." \
    "Run: model bench at corner $corner, commit $commit" \
    "View: $view"] $corner $values
puts "model: wrote $parameter_file ($view)"

# Model runs
set program [harness::build model_build $parameter_file]
set channel [harness::start $program 1]

# wake the model, then differential gain and imbalance at every code, small tone, noise off
set amplitude 1e-3
harness::command $channel "noise 0"
harness::command $channel "wait [expr {int(ceil(10*$wake_time*1e9))}]"
harness::command $channel "rf $amplitude $tone_hz"
set model_gain [dict create]
set model_imbalance [dict create]
foreach code $codes {
    harness::command $channel "trim $code"
    harness::command $channel "wait 1000"
    set measured [harness::command $channel "measure 20 $tone_hz"]
    set outp [harness::phasor $measured outp]
    set outn [harness::phasor $measured outn]
    set gain [expr {20*log10([fit::magnitude [fit::difference $outp $outn]]/$amplitude)}]
    set imbalance [expr {20*log10([fit::magnitude $outp]/[fit::magnitude $outn])}]
    dict set model_gain $code $gain
    dict set model_imbalance $code $imbalance
    puts [format "model: code %2d gain %.3f dB imbalance %+.3f dB" $code $gain $imbalance]
}
set model_balance [lindex $codes [fit::least_index [dict values $model_imbalance]]]

# gain over the band at the compared codes
set model_band [dict create]
foreach code $compared_codes {
    harness::command $channel "trim $code"
    harness::command $channel "wait 1000"
    foreach hz $band_hz {
        harness::command $channel "rf $amplitude $hz"
        harness::command $channel "wait 20"
        set measured [harness::command $channel "measure 50 $hz"]
        dict set model_band $code $hz [expr {20*log10([fit::magnitude [fit::difference \
            [harness::phasor $measured outp] [harness::phasor $measured outn]]]/$amplitude)}]
    }
}

# detector rises at code 8 in test mode, read as the tester reads them
harness::command $channel "rf 0 $tone_hz"
harness::command $channel "trim 8"
harness::command $channel "test_en 1"
harness::command $channel "test 0 $tone_hz"
harness::command $channel "wait 1000"
set baseline [harness::command $channel "measure 10 $tone_hz"]
harness::command $channel "test [expr {0.632*[dict get $attenuator testin]}] $tone_hz"
harness::command $channel "wait 50"
set reading [harness::command $channel "measure 10 $tone_hz"]
set model_rises [dict create]
foreach name {detp detn detr} {
    dict set model_rises $name [expr {[dict get $reading $name] - [dict get $baseline $name]}]
}
harness::command $channel "test 0 $tone_hz"
harness::command $channel "test_en 0"

# noise at the balance code from lock-in windows of the output noise
harness::command $channel "trim $model_balance"
harness::command $channel "rf 0 $tone_hz"
harness::command $channel "noise 1"
harness::command $channel "wait 1000"
set windows {}
for {set k 0} {$k < 2000} {incr k} {
    set measured [harness::command $channel "measure 10 $tone_hz"]
    lappend windows [fit::difference [harness::phasor $measured outp] [harness::phasor $measured outn]]
}
set output_density [fit::noise_density $windows 10e-9]
set pin_density [expr {$output_density/10**([dict get $model_gain $model_balance]/10.0)}]
set model_nf [fit::noise_figure_db $pin_density 50 [dict get $noise pin_over_source]]

# compression at the balance code, levels of available power as the p1db bench steps them
harness::command $channel "noise 0"
set levels {-35 -26 -23 -20 -17 -14 -11 -8 -5 -2}
set gains {}
foreach level $levels {
    set source_amplitude [expr {sqrt(8*50*1e-3*10**($level/10.0))}]
    set pin [expr {$source_amplitude*[dict get $noise pin_over_source]}]
    harness::command $channel "rf $pin $tone_hz"
    harness::command $channel "wait 10"
    set measured [harness::command $channel "measure 10 $tone_hz"]
    set output [fit::magnitude [fit::difference [harness::phasor $measured outp] [harness::phasor $measured outn]]]
    lappend gains [expr {20*log10($output/$source_amplitude)}]
}
harness::stop $channel
set model_p1db [fit::compression_point $levels $gains]
if {$model_p1db eq ""} {
    set model_p1db [lindex $levels end]
    puts "model: no 1 dB compression up to [lindex $levels end] dBm; the last level is printed as a bound"
}

# Transistor comparison
set macro [macro_gains]
set transistor_imbalance {}
foreach record $macro {
    lappend transistor_imbalance [dict get $record imbalance_db]
}
set transistor_balance [fit::least_index $transistor_imbalance]
set model_compared {}
set transistor_compared {}
set model_band_compared {}
set transistor_band_compared {}
foreach record $macro {
    set code [expr {int([dict get $record code])}]
    if {$code ni $compared_codes} {
        continue
    }
    set error [expr {[dict get $model_gain $code] - [dict get $record gain_db]}]
    puts [format "model: code %2d model %.3f dB, transistors %.3f dB, error %+.3f dB" \
        $code [dict get $model_gain $code] [dict get $record gain_db] $error]
    puts [format "transistor_gain_code%02d_db = %.4f" $code [dict get $record gain_db]]
    puts [format "gain_code%02d_db = %.4f" $code [dict get $model_gain $code]]
    lappend model_compared [dict get $model_gain $code]
    lappend transistor_compared [dict get $record gain_db]
    foreach hz $band_hz key {gain_0g2_db gain_db gain_1g5_db} {
        set model_value [dict get $model_band $code $hz]
        set transistor_value [dict get $record $key]
        puts [format "model: code %2d at %.1f GHz, model %.3f dB, transistors %.3f dB, error %+.3f dB" \
            $code [expr {$hz/1e9}] $model_value $transistor_value [expr {$model_value - $transistor_value}]]
        lappend model_band_compared $model_value
        lappend transistor_band_compared $transistor_value
    }
}
set worst [fit::worst_difference $model_compared $transistor_compared]
puts "model: imbalance of the transistors against code (dB) [join [lmap value $transistor_imbalance {format %+.3f $value}]]"
puts "model: balance at code $model_balance in the model, code $transistor_balance on the transistors"

set transistor_rises [macro_test_rises]
set rise_errors {}
foreach name {detp detn detr} {
    set transistor_rise [dict get $transistor_rises $name]
    if {$transistor_rise <= 0} {
        error "the transistors' $name did not rise in test mode ($transistor_rise V)"
    }
    set rise_error [expr {100.0*([dict get $model_rises $name]/$transistor_rise - 1.0)}]
    puts [format "model: %s rise at code 8, model %.4f mV, transistors %.4f mV, error %+.2f%%" $name \
        [expr {1e3*[dict get $model_rises $name]}] [expr {1e3*$transistor_rise}] $rise_error]
    lappend rise_errors $rise_error
}

# Figures
puts [format "gain_error_db = %.4f" $worst]
puts [format "gain_error_band_db = %.4f" [fit::worst_difference $model_band_compared $transistor_band_compared]]
puts [format "balance_code = %d" $model_balance]
puts [format "transistor_balance_code = %d" $transistor_balance]
puts [format "balance_code_error = %d" [expr {abs($model_balance - $transistor_balance)}]]
puts [format "detector_rise_error_pct = %.3f" [fit::worst_difference $rise_errors {0 0 0}]]
puts [format "wake_time_us = %.4f" [expr {$wake_time*1e6}]]
puts [format "imbalance_code08_db = %.4f" [expr {abs([dict get $model_imbalance 8])}]]
puts [format "nf_1g_db = %.4f" $model_nf]
puts [format "ip1db_dbm = %.4f" $model_p1db]
puts [format "cg_gain_db = %.4f" [expr {20*log10([dict get $cg_fit gain])}]]
puts [format "cg_pole_ghz = %.4f" [expr {[dict get $cg_fit pole_hz]/1e9}]]
puts [format "cs_gain_code08_db = %.4f" [expr {20*log10([dict get [lindex $cs_fits 8] gain])}]]
puts [format "cs_pole_ghz = %.4f" [expr {[dict get [lindex $cs_fits 8] pole_hz]/1e9}]]
puts [format "gate_tau_ns = %.2f" [expr {$gate_tau*1e9}]]
puts [format "injection_ratio = %.5f" [expr {[dict get $attenuator inject]/[dict get $attenuator tap]}]]
foreach name {p n r} {
    puts [format "detector_slope_%s = %.4f" $name [dict get $detectors $name slope]]
}
puts [format "detector_tau_ns = %.3f" [expr {1e9*[::tcl::mathop::+ {*}$taus]/3.0}]]
set settling 0.0
foreach name {p n r} {
    set settling [expr {max($settling, [dict get $detectors $name settled])}]
}
puts [format "detector_settling_ns = %.2f" [expr {$settling*1e9}]]
puts "ngspice_runs = $ngspice::runs"
