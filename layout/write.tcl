# Write one cell's GDS

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
source [file join $here $::env(CELL).tcl]

# write the GDS of the cell just drawn
load $::env(CELL)
select top cell
puts "layout: $::env(CELL) [lrange [box values] 0 3]"
gds write $::env(CELL).gds

# write the abstract of a macro, every metal but the pins under obstructions
if {[info exists ::write_abstract]} {
    lef write $::env(CELL).lef -hide
}
quit -noprompt
