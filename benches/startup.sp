Irinc start-up of both constant-gm loops under supply ramps

* supply: dc value for the reference point, ramps for the transients
VDD vdd 0 dc {vdd} pwl(0 0 1n {vdd})

* EN follows the supply in the ramps, then steps with the supply steady
VEN en 0 dc {vdd} pwl(0 0 1n {vdd})

* bias with one unit into 0 V: the global constant-gm loop
XBIAS vbp en vdd 0 bias
XMUNIT unit vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
VUNIT unit 0 0

* core at code 8 on its own supply branch: its current needs the CS stage's constant-gm loop
VCORE vdd vddcore 0
XCORE rfin outp outn vdd 0 0 0 en vbp vddcore 0 nc_core
CPAD rfin 0 200f

* intended state of both loops, for the reference point only
* PMOS gate nodes are given from the supply because a tt value left ss_cold without a solution.
.nodeset v(xbias.vpc)={vdd-0.53} v(xbias.vgn)=0.5 v(xbias.vcas)=0.65 v(vbp)={vdd-0.62}
.nodeset v(xcore.vbpcs)={vdd-0.62} v(xcore.xcs.vgn)=0.55 v(xcore.xcs.vcas)={vdd-0.41}
.nodeset v(xcore.idac)=0.52 v(xcore.xcs.gcs)=0.52 v(xcore.xcs.cas)=0.27 v(outp)={vdd-0.28} v(outn)={vdd-0.35}

.control
* reference currents at the intended state
op
let reference = i(vunit)
let core_reference = i(vcore)
let supply = v(vdd)
set reference = "$&reference"
set core_reference = "$&core_reference"
set supply = "$&supply"
let reference_ua = reference*1e6
let core_reference_ma = core_reference*1e3
echo "reference_current_ua = $&reference_ua"
echo "core_reference_ma = $&core_reference_ma"

* refuse a reference point that is not the intended state
if reference < 5e-6
  echo "error: the reference point has no bias current, so the ratios would mean nothing"
  quit
end
if core_reference < 1e-3
  echo "error: the reference point has no core current, so the ratios would mean nothing"
  quit
end

* fast ramp, 1 ns from zero with every node discharged
tran 5n 5u uic
meas tran fast_end avg i(vunit) from=4u to=5u
meas tran fast_core avg i(vcore) from=4u to=5u
let fast_ratio = fast_end/$reference
let fast_core_ratio = fast_core/$core_reference
echo "fast ramp: bias ratio $&fast_ratio, core ratio $&fast_core_ratio"
echo "current_ratio = $&fast_ratio"
echo "current_ratio = $&fast_core_ratio"

* slow ramp, 100 us from zero
alter @vdd[pwl] = [ 0 0 100u $supply ]
alter @ven[pwl] = [ 0 0 100u $supply ]
tran 20n 105u uic
meas tran slow_end avg i(vunit) from=104u to=105u
meas tran slow_core avg i(vcore) from=104u to=105u
let slow_ratio = slow_end/$reference
let slow_core_ratio = slow_core/$core_reference
echo "slow ramp: bias ratio $&slow_ratio, core ratio $&slow_core_ratio"
echo "current_ratio = $&slow_ratio"
echo "current_ratio = $&slow_core_ratio"

* EN rising in 1 ns with the supply steady, from the settled off state
alter @vdd[pwl] = [ 0 $supply 1 $supply ]
alter @ven[pwl] = [ 0 0 1u 0 1.001u $supply ]
tran 5n 6u
meas tran en_fast_off avg i(vdd) from=0.5u to=1u
meas tran en_fast_end avg i(vunit) from=5u to=6u
meas tran en_fast_core avg i(vcore) from=5u to=6u
let en_fast_ratio = en_fast_end/$reference
let en_fast_core_ratio = en_fast_core/$core_reference
let en_fast_off_ua = -en_fast_off*1e6
echo "EN fast edge: off current $&en_fast_off_ua uA before, bias ratio $&en_fast_ratio, core ratio $&en_fast_core_ratio"
echo "current_ratio = $&en_fast_ratio"
echo "current_ratio = $&en_fast_core_ratio"

* EN rising over 10 us with the supply steady
alter @ven[pwl] = [ 0 0 1u 0 11u $supply ]
tran 20n 16u
meas tran en_slow_end avg i(vunit) from=15u to=16u
meas tran en_slow_core avg i(vcore) from=15u to=16u
let en_slow_ratio = en_slow_end/$reference
let en_slow_core_ratio = en_slow_core/$core_reference
echo "EN slow edge: bias ratio $&en_slow_ratio, core ratio $&en_slow_core_ratio"
echo "current_ratio = $&en_slow_ratio"
echo "current_ratio = $&en_slow_core_ratio"
.endc
.end
