Irinc start-up of both constant-gm loops under supply ramps

.include benches/fixtures.spice
.include cells/irinc.spice

* supply: dc value for the reference point, ramps for the transients
VDD vdd 0 dc {vdd} pwl(0 0 1n {vdd})

* EN follows the supply in the ramps, then steps with the supply steady
VEN en 0 dc {vdd} pwl(0 0 1n {vdd})

* the whole macro at code 8 in normal mode, its input on the board
* Its supply current needs both loops: the bias cell's for the CG stage and the CS stage's
* own for the CS current.
RSRC drive 0 50
XBOARD drive rfin rf_board
RTEST testin 0 50
VTEST_EN test_en 0 0
ETRIM3 trim3 0 vdd 0 1
ETRIM2 trim2 0 vdd 0 0
ETRIM1 trim1 0 vdd 0 0
ETRIM0 trim0 0 vdd 0 0
XDUT rfin outp outn testin test_en en trim3 trim2 trim1 trim0 detp detn detr vdd 0 irinc
XLOADP outp 0 mixer_load
XLOADN outn 0 mixer_load
XMETERS detp detn detr detector_meters

* intended state of both loops, for the reference point only
.include benches/operating_point.spice

.control
* reference currents at the intended state
op
let reference = -i(vdd)
let supply = v(vdd)
set reference = "$&reference"
set supply = "$&supply"
let reference_ma = reference*1e3
echo "reference_supply_ma = $&reference_ma"

* refuse a reference point that is not the intended state
if reference < 5e-3
  echo "error: the reference point has no core current, so the ratios would mean nothing"
  quit
end

* fast ramp, 1 ns from zero with every node discharged
tran 5n 5u uic
meas tran fast_end avg i(vdd) from=4u to=5u
let fast_ratio = -fast_end/$reference
echo "current_ratio = $&fast_ratio"

* slow ramp, 100 us from zero
alter @vdd[pwl] = [ 0 0 100u $supply ]
alter @ven[pwl] = [ 0 0 100u $supply ]
tran 20n 105u uic
meas tran slow_end avg i(vdd) from=104u to=105u
let slow_ratio = -slow_end/$reference
echo "current_ratio = $&slow_ratio"

* EN rising in 1 ns with the supply steady, from the settled off state
alter @vdd[pwl] = [ 0 $supply 1 $supply ]
alter @ven[pwl] = [ 0 0 1u 0 1.001u $supply ]
tran 5n 6u
meas tran en_fast_off avg i(vdd) from=0.5u to=1u
meas tran en_fast_end avg i(vdd) from=5u to=6u
let en_fast_ratio = -en_fast_end/$reference
let en_fast_off_ua = -en_fast_off*1e6
echo "EN fast edge: off current $&en_fast_off_ua uA before"
echo "current_ratio = $&en_fast_ratio"

* EN rising over 10 us with the supply steady
alter @ven[pwl] = [ 0 0 1u 0 11u $supply ]
tran 20n 16u
meas tran en_slow_end avg i(vdd) from=15u to=16u
let en_slow_ratio = -en_slow_end/$reference
echo "current_ratio = $&en_slow_ratio"
.endc
.end
