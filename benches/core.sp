Irinc core gain at 1 GHz, code 8

.include benches/fixtures.spice
.include cells/bias.spice

VDD vdd 0 {vdd}

* antenna source, 50 ohm
VSRC src 0 dc 0 ac 1
RSRC src drive 50
XBOARD drive rfin rf_board

* code 8
VTRIM3 trim3 0 {vdd}
VTRIM2 trim2 0 0
VTRIM1 trim1 0 0
VTRIM0 trim0 0 0

* core between the global bias and the mixer switches
XBIAS vbp vdd 0 bias
XCORE rfin outp outn trim3 trim2 trim1 trim0 vbp vdd 0 nc_core
XLOADP outp 0 mixer_load
XLOADN outn 0 mixer_load

* the bias loops' working state, from the supply
.nodeset v(xbias.vpc)={vdd-0.53} v(xbias.vgn)=0.5 v(xbias.vcas)=0.65 v(vbp)={vdd-0.62}

.control
op
let supply_ma = -i(vdd)*1000
echo "supply_ma = $&supply_ma"
ac lin 1 1e9 1e9
let gain = db(mag(v(outp) - v(outn))/mag(v(rfin)))
echo "gain_db = $&gain"
.endc
.end
