Irinc bias start-up under supply ramps

* supply: dc value for the reference point, ramps for the transients
VDD vdd 0 dc {vdd} pwl(0 0 1n {vdd})

* bias with one unit into 0 V
XBIAS vbp vdd 0 bias
XMUNIT unit vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
VUNIT unit 0 0

* intended state, for the reference point only
.nodeset v(xbias.vpc)=0.6 v(xbias.vgn)=0.5 v(xbias.vcas)=0.65 v(vbp)=0.6

.control
* reference current at the intended state
op
let reference = i(vunit)
let supply = v(vdd)
set reference = "$&reference"
set supply = "$&supply"
let reference_ua = reference*1e6
echo "reference_current_ua = $&reference_ua"

* fast ramp, 1 ns from zero with every node discharged
tran 5n 5u uic
meas tran fast_end avg i(vunit) from=4u to=5u
let fast_ratio = fast_end/$reference
echo "fast ramp: ratio $&fast_ratio"
echo "current_ratio = $&fast_ratio"

* slow ramp, 100 us from zero
alter @vdd[pwl] = [ 0 0 100u $supply ]
tran 20n 105u uic
meas tran slow_end avg i(vunit) from=104u to=105u
let slow_ratio = slow_end/$reference
echo "slow ramp: ratio $&slow_ratio"
echo "current_ratio = $&slow_ratio"
.endc
.end
