# ngspice runs of the command benches

namespace eval ngspice {
    namespace export environment
    variable runs 0
}

# Read a variable that signoff sets
proc ngspice::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set; run this through signoff"
    }
    return $::env($name)
}

# Load the kit's compact models in every ngspice run of the working folder
proc ngspice::write_spiceinit {pdk_root} {
    set handle [open .spiceinit w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        set path [file join $pdk_root ihp-sg13g2 libs.tech ngspice osdi $model.osdi]
        if {![file exists $path]} {
            close $handle
            error "kit model $path is missing"
        }
        puts $handle "osdi $path"
    }
    close $handle
}

# Run one deck through ngspice and return its log
proc ngspice::run {name body} {
    variable runs
    incr runs
    set deck "$name.sp"
    set log "$name.log"
    set notes "$name.notes"
    set handle [open $deck w]
    puts -nonewline $handle $body
    close $handle

    # keep ngspice's notes apart, because a note written mid-line garbled a reading
    if {[catch {exec ngspice -b $deck > $log 2> $notes} message]} {
        error "ngspice failed on $deck (see $log): $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set handle [open $notes]
    set noted [read $handle]
    close $handle
    if {[regexp -line {^.*(Error|error:|Simulation interrupted|timestep too small).*$} "$text\n$noted" line]} {
        error "ngspice reported a fault in $deck: $line"
    }
    return $text
}

# Write the benches' operating-point guide into the working folder with the macro's inner
# nets named as the netlist names them, and return its path. signoff renames them in its
# own decks; here the flat extraction of the assembled macro joins each block's instance
# and net with an underscore (xdut.xbias.vpc becomes xdut.xbias_vpc).
proc ngspice::operating_point {root netlist} {
    set handle [open [file join $root benches operating_point.spice]]
    set guide [read $handle]
    close $handle
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    if {![regexp -nocase -line {^\s*\.subckt\s+irinc\s} $text]} {
        error "netlist $netlist holds no irinc subcircuit"
    }

    # the macro is flat when its subcircuit instantiates none of the blocks
    regexp -nocase {\.subckt\s+irinc\s.*?\n\s*\.ends} $text body
    if {![regexp -nocase -line {^\s*x\S*\s.*\s(bias|nc_core)\s*$} $body]} {
        set guide [regsub -all {xdut\.(x[a-z0-9]+)\.} $guide {xdut.\1_}]
    }
    set path [file normalize operating_point.spice]
    set handle [open $path w]
    puts -nonewline $handle $guide
    close $handle
    return $path
}
