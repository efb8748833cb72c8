*ng_script
* Stage currents of the macro benches
* Each current is its load's drop over the load's resistance read at the output pin, so no
* resistor value of the cells is written here.

.control
* take the load drops at the held code
op
let cg_drop = v(vdd) - v(outp)
let cs_drop = v(vdd) - v(outn)
set cg_drop = "$&cg_drop"
set cs_drop = "$&cs_drop"

* read the loads with 1 A into each output at 1 kHz, antenna source off
* The stage's own output resistance is in parallel, so the currents read 1 to 2% high.
let source_level = @vsrc[acmag]
set source_level = "$&source_level"
alter vsrc acmag = 0
alter iloadp acmag = 1
alter iloadn acmag = 1
ac lin 1 1e3 1e3
let cg_current = 1e3*$cg_drop/real(v(outp))
let cs_current = 1e3*$cs_drop/real(v(outn))
echo "cg_current_ma = $&cg_current"
echo "cs_current_ma = $&cs_current"

* restore the sources
alter iloadp acmag = 0
alter iloadn acmag = 0
alter vsrc acmag = $source_level
.endc
