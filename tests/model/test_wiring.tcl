# Tests of the wiring read from the macro's extraction

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root model wiring.tcl]
source [file join $root tests check.tcl]

set netlist {
.subckt irinc rfin tap outp vdd vss
C0 tap vss 40f
Cw1 outp tap 2e-15
C2 vss tap 1.5e-14
C3 outp vss 30f
.ends
.subckt test_atten testin tap vss
C0 tap vss 10f
.ends
.subckt detectors outp tap vss
C0 tap vss 5f
C1 outp vss 8f
.ends
}

# known answers
check "the macro's tap carries 57 fF" {abs([wiring::net_capacitance $netlist irinc tap] - 57e-15) < 1e-20}
check "the attenuator's tap carries 10 fF" {abs([wiring::net_capacitance $netlist test_atten tap] - 10e-15) < 1e-20}
set route [wiring::route $netlist tap {test_atten detectors}]
puts "tap route: $route"
check "the tap route is 42 fF" {abs($route - 42e-15) < 1e-20}
check "the outp route is 24 fF" {abs([wiring::route $netlist outp {detectors}] - 24e-15) < 1e-20}
check "the blocks in the other order give the same route" {abs([wiring::route $netlist tap {detectors test_atten}] - 42e-15) < 1e-20}
check "a net with more in the blocks than in the macro gives no negative route" {[wiring::route $netlist outp {detectors detectors detectors detectors}] == 0.0}

# the schematic macro has no capacitors, so no route
check "a macro without capacitors gives no route" {[wiring::route ".subckt irinc tap vss\nX1 tap vss cell\n.ends\n.subckt test_atten tap vss\nC0 tap vss 10f\n.ends\n" tap {test_atten}] == 0.0}

# bad inputs fail
check "a missing block fails" {[catch {wiring::route $netlist tap {bias}}] == 1}
check "a garbled value fails" {[catch {wiring::net_capacitance ".subckt irinc tap vss\nC0 tap vss ten\n.ends\n" irinc tap}] == 1}

finish
