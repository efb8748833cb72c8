# Tests of the harness driver

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root model fit.tcl]
source [file join $root model harness.tcl]

source [file join $root tests check.tcl]

set work [file join $root build harness-tests]
file delete -force $work
file mkdir $work

proc fails {script pattern} {
    set status [catch {uplevel 1 $script} message]
    expr {$status == 1 && [string match $pattern $message]}
}

proc measured_line {args} {
    set values [dict create outp_i 0.3 outp_q 0.4 outn_i -0.25 outn_q -0.5 \
        outp_dc 0.9 outn_dc 0.8 detp 0.41 detn 0.42 detr 0.43]
    foreach {name value} $args {
        dict set values $name $value
    }
    return "measured $values"
}

# measured lines
puts "case: measured lines"
set measured [harness::parse_measured [measured_line]]
check "nine fields read" {[dict size $measured] == 9}
check "fields read in order" {[dict keys $measured] eq $harness::fields}
check "outn_q -0.5 read" {[near [dict get $measured outn_q] -0.5 0.0]}
check "detr 0.43 read" {[near [dict get $measured detr] 0.43 0.0]}
check "exponents read" {[near [dict get [harness::parse_measured [measured_line detp 4.1e-01]] detp] 0.41 1e-15]}
check "OUTP phasor is q + j i" {[harness::phasor $measured outp] eq {0.4 0.3}}
check "OUTN phasor is q + j i" {[harness::phasor $measured outn] eq {-0.5 -0.25}}
set cosine [harness::parse_measured [measured_line outp_i 1.0 outp_q 0.0]]
check "a cosine output leads the sine drive by 90 degrees" {[near [fit::phase_deg [harness::phasor $cosine outp]] 90.0 1e-9]}

set swapped "measured outp_q 0.4 outp_i 0.3 [lrange [measured_line] 5 end]"
check "I and Q out of order fail" {[fails {harness::parse_measured $swapped} "*printed outp_q where outp_i was due*"]}
set swapped "[lrange [measured_line] 0 14] detr 0.43 detn 0.42"
check "detectors out of order fail" {[fails {harness::parse_measured $swapped} "*printed detr where detn was due*"]}
foreach word {nan -nan inf -Inf 0.4x 1.2.3} {
    check "outp_q '$word' fails" {[fails {harness::parse_measured [measured_line outp_q $word]} "*outp_q that is not a number*"]}
}
check "a missing field fails" {[fails {harness::parse_measured [lrange [measured_line] 0 end-2]} "*cannot be read*"]}
check "an extra field fails" {[fails {harness::parse_measured "[measured_line] detx 0.1"} "*cannot be read*"]}
check "a line of another kind fails" {[fails {harness::parse_measured "done [lrange [measured_line] 1 end]"} "*cannot be read*"]}
check "an empty line fails" {[fails {harness::parse_measured ""} "*cannot be read*"]}

# a stand-in program that answers like the harness, in the way its parameter file names
puts "case: commands to a stand-in program"
set program [file join $work stand_in]
set handle [open $program w]
puts $handle "#!/usr/bin/env tclsh
# Stand-in for the model harness

set mode good
foreach argument \$argv {
    regexp {^\\+mode=(.*)\$} \$argument -> mode
}
fconfigure stdout -buffering line
while {\[gets stdin line\] >= 0} {
    set verb \[lindex \$line 0\]
    if {\$verb eq \"quit\"} {
        exit \[expr {\$mode eq \"bad_exit\" ? 3 : 0}\]
    }
    if {\$mode eq \"dies\"} {
        puts \"irinc model: parameter file has no gate_tau\"
        exit 1
    }
    if {\$verb eq \"measure\"} {
        puts \"note: a line the driver skips\"
        if {\$mode eq \"garbled\"} {
            puts {[measured_line detn nan]}
        } else {
            puts {[measured_line]}
        }
    }
    puts \"done \$verb\"
}
"
close $handle
file attributes $program -permissions 0755

set channel [harness::start $program 1 +mode=good]
check "a command without a measurement returns nothing" {[harness::command $channel "wait 10"] eq ""}
set measured [harness::command $channel "measure 20 1e9"]
check "a measurement returns its nine fields" {[dict size $measured] == 9 && [near [dict get $measured detp] 0.41 0.0]}
check "a second command after a measurement" {[harness::command $channel "trim 8"] eq ""}
check "a clean stop" {[catch {harness::stop $channel}] == 0}

set channel [harness::start $program 1 +mode=dies]
set status [catch {harness::command $channel "wait 10"} message]
puts "stopped model: $message"
check "a model that stops raises" {$status == 1 && [string match "*model stopped during 'wait 10'*" $message]}
check "the model's own message is passed on" {[string match "*has no gate_tau*" $message]}

set channel [harness::start $program 1 +mode=garbled]
check "a nan measurement raises" {[fails {harness::command $channel "measure 20 1e9"} "*detn that is not a number*"]}
catch {close $channel}

set channel [harness::start $program 1 +mode=bad_exit]
harness::command $channel "wait 10"
check "a bad exit raises at the stop" {[fails {harness::stop $channel} "*ended badly*"]}

check "a missing program raises" {[fails {harness::start [file join $work absent] 1} "*is missing*"]}
check "a build on a missing parameter file raises" {[fails {harness::build [file join $work build] [file join $work absent.svh]} "*is missing*"]}

finish
