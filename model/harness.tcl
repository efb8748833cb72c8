# Driver of the Verilator-built model harness

namespace eval harness {
    variable model_dir [file normalize [file dirname [info script]]]
    variable fields {outp_i outp_q outn_i outn_q outp_dc outn_dc detp detn detr}
}

# Build the harness on a parameter file with Verilator into a folder and return the program
# Verilator compiles with its own flags, which hold no -march.
proc harness::build {folder parameters} {
    variable model_dir
    if {![file exists $parameters]} {
        error "model parameter file $parameters is missing"
    }
    set parameters [file normalize $parameters]
    file mkdir $folder
    set program [file join [file normalize $folder] irinc_harness]
    file delete -force $program
    puts "model: building the harness on [file tail $parameters] with Verilator in $folder"
    if {[catch {exec verilator --binary --timing -j 1 -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL \
            -Wno-UNUSEDPARAM -I[file dirname $parameters] +define+IRINC_PARAMETERS="[file tail $parameters]" \
            --Mdir [file join $folder obj_dir] --top-module irinc_harness -o $program \
            [file join $model_dir irinc.sv] [file join $model_dir harness.sv] \
            > [file join $folder verilator.log] 2>@1} message]} {
        error "Verilator failed (see [file join $folder verilator.log]): $message"
    }
    if {![file executable $program]} {
        error "Verilator wrote no program $program"
    }
    return $program
}

# Start the model with a noise seed
proc harness::start {program seed args} {
    if {![file executable $program]} {
        error "model program $program is missing"
    }
    set channel [open [list | $program +irinc_seed=$seed {*}$args 2>@1] r+]
    fconfigure $channel -buffering line
    return $channel
}

# Read a "measured" line into a dict
proc harness::parse_measured {line} {
    variable fields
    set words [regexp -inline -all {\S+} $line]
    if {[lindex $words 0] ne "measured" || [llength $words] != 2*[llength $fields] + 1} {
        error "the harness printed a measurement that cannot be read: $line"
    }
    set result [dict create]
    foreach {name value} [lrange $words 1 end] expected $fields {
        if {$name ne $expected} {
            error "the harness printed $name where $expected was due: $line"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "the harness printed a value of $name that is not a number: $line"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

# Send one command and wait for its "done"; a measurement comes back as a dict
proc harness::command {channel line} {
    puts $channel $line
    set verb [lindex $line 0]
    set result ""
    set seen {}
    while {[gets $channel reply] >= 0} {
        lappend seen $reply
        if {[string match "measured *" $reply]} {
            set result [parse_measured $reply]
        } elseif {$reply eq "done $verb"} {
            return $result
        }
    }
    catch {close $channel}
    error "the model stopped during '$line': [join [lrange $seen end-4 end] { / }]"
}

# Stop the model, failing if it exited badly
proc harness::stop {channel} {
    puts $channel quit
    read $channel
    if {[catch {close $channel} message]} {
        error "the model ended badly: $message"
    }
}

# Output phasors {re im} of a measurement, as amplitude and phase against a sine
proc harness::phasor {measured output} {
    return [list [dict get $measured ${output}_q] [dict get $measured ${output}_i]]
}
